# ============================================================================
# test_flow_report.py : failures of the flow script and its report
# ============================================================================
import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")
RUN_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
REPORT_SCRIPT = os.path.join(ROOT, "flow", "report.tcl")
FIGURE_NAMES = ("violations", "setup_slack", "hold_slack", "leakage_nw")


def run(command, environment):
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)


def shows_figures(text):
    return any(name in text for name in FIGURE_NAMES)


# flow script

def test_run_without_flow_home_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("FLOW_HOME", None)
    result = run(["bash", RUN_SCRIPT], environment)
    assert result.returncode != 0
    assert not shows_figures(result.stdout)


def test_run_with_failed_flow_fails(tmp_path):
    empty_flow = tmp_path / "empty_flow"
    empty_flow.mkdir()
    work = tmp_path / "work"
    environment = dict(os.environ, SIGNOFF_DIR=str(work), FLOW_HOME=str(empty_flow),
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = run(["bash", RUN_SCRIPT], environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (work / "figures.txt").exists()


# report script

def report_environment(tmp_path, **changes):
    environment = dict(
        os.environ,
        REPORT_CORNER="slow",
        LIB_FILE=str(tmp_path / "missing.lib"),
        FINAL_ODB=str(tmp_path / "missing.odb"),
        FINAL_SPEF=str(tmp_path / "missing.spef"),
        SDC_FILE=os.path.join(ROOT, "flow", "constraint.sdc"),
        FIGURES_FILE=str(tmp_path / "figures.txt"),
    )
    environment.update(changes)
    return environment


def report(environment):
    return run(["openroad", "-no_init", "-no_splash", "-exit", REPORT_SCRIPT], environment)


def test_report_without_corner_fails(tmp_path):
    result = report(report_environment(tmp_path, REPORT_CORNER=""))
    assert result.returncode != 0
    assert "REPORT_CORNER is not set" in result.stdout + result.stderr
    assert not (tmp_path / "figures.txt").exists()


def test_report_without_design_fails(tmp_path):
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                           "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__ss_100C_1v40.lib")
    result = report(report_environment(tmp_path, LIB_FILE=library))
    assert result.returncode != 0
    assert not (tmp_path / "figures.txt").exists()
