# ============================================================================
# test_model_params.py : corner parameters taken from model bench logs
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_params  # noqa: E402
import trimrun  # noqa: E402

LOG = """model_v0_v = 0.435503
model_m = 0.91726
model_mr = 1.17342
model_km_ppm_per_c = -444.700
model_km1_ppm_per_c = -251.300
model_kr_ppm_per_c = 560.200
model_e = 2.500000e-03
model_a1_uv_per_c = -15.4713
model_a2_nv_per_c2 = 380.3495
model_s_mv_per_v = 1.5500
buf_vos_mv = -0.2666
buf_rout_ohm = 8.46
error_mv = 0.1248
"""


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return str(path)


def test_units_and_signs(tmp_path):
    found = model_params.corner_parameters(write(tmp_path, LOG))
    assert found["V0"] == pytest.approx(0.435503)
    assert found["M"] == pytest.approx(0.91726)
    assert found["MR"] == pytest.approx(1.17342)
    assert found["KM"] == pytest.approx(-444.7e-6)
    assert found["KM1"] == pytest.approx(-251.3e-6)
    assert found["KR"] == pytest.approx(560.2e-6)
    assert found["E"] == pytest.approx(2.5e-3)
    assert found["A1"] == pytest.approx(-15.4713e-6)
    assert found["A2"] == pytest.approx(380.3495e-9)
    assert found["S"] == pytest.approx(1.55e-3)
    assert found["VOS"] == pytest.approx(-0.2666e-3)
    assert found["ROUT"] == pytest.approx(8.46)


def test_header_holds_each_corner(tmp_path):
    found = model_params.corner_parameters(write(tmp_path, LOG))
    text = model_params.header({corner: found for corner in model_params.CORNERS})
    assert ("`define MAAVR_MODEL_SS_COLD  .V0(0.435503), .M(0.91726), .MR(1.17342), .KM(-0.0004447), .KM1(-0.0002513),"
            " .KR(0.0005602), .E(0.0025), .A1(-1.54713e-05)") in text
    assert ".S(0.00155), .VOS(-0.0002666), .ROUT(8.46)\n" in text
    assert text.count("`define MAAVR_MODEL_") == 5
    for corner in ("TT", "SS_COLD", "FF_HOT", "SF", "FS"):
        assert text.count(f"`define MAAVR_MODEL_{corner} ") == 1


def test_header_keeps_each_corner_apart(tmp_path):
    found = {corner: dict(model_params.corner_parameters(write(tmp_path, LOG)), MR=1.0 + index / 10)
             for index, corner in enumerate(model_params.CORNERS)}
    lines = [line for line in model_params.header(found).splitlines() if line.startswith("`define")]
    assert [line.split()[1] for line in lines] == [f"MAAVR_MODEL_{corner.upper()}" for corner in ("tt", "ss_cold", "ff_hot", "sf", "fs")]
    assert [line.split(".MR(")[1].split(")")[0] for line in lines] == ["1", "1.1", "1.2", "1.3", "1.4"]


def test_header_names_what_the_runs_simulated(tmp_path):
    found = model_params.corner_parameters(write(tmp_path, LOG))
    corners = {corner: found for corner in model_params.CORNERS}
    assert "on the extracted macro." in model_params.header(corners)
    assert "on the schematic macro." in model_params.header(corners, "schematic")


def test_header_needs_every_corner(tmp_path):
    found = model_params.corner_parameters(write(tmp_path, LOG))
    with pytest.raises(trimrun.BenchError, match="sf, fs"):
        model_params.header({corner: found for corner in ("tt", "ss_cold", "ff_hot")})


def test_missing_log_fails(tmp_path):
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(str(tmp_path / "absent.log"))


def test_missing_or_garbled_figure_fails(tmp_path):
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(write(tmp_path, LOG.replace("model_s_mv_per_v = 1.5500\n", "")))
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(write(tmp_path, LOG + "model_m = 0.9\n"))
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(write(tmp_path, LOG.replace("buf_rout_ohm = 8.46\n", "")))
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(write(tmp_path, LOG.replace("model_mr = 1.17342\n", "")))
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(write(tmp_path, LOG.replace("model_mr = 1.17342", "model_mr = none")))
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(write(tmp_path, LOG.replace("buf_vos_mv = -0.2666", "buf_vos_mv = -0.2666 mV")))
    for name in ("model_km_ppm_per_c", "model_km1_ppm_per_c", "model_kr_ppm_per_c"):
        with pytest.raises(trimrun.BenchError):
            model_params.corner_parameters(write(tmp_path, "".join(line + "\n" for line in LOG.splitlines()
                                                                   if not line.startswith(name + " "))))
    with pytest.raises(trimrun.BenchError):
        model_params.corner_parameters(write(tmp_path, LOG.replace("model_kr_ppm_per_c = 560.200", "model_kr_ppm_per_c = 5.6e2.0")))
