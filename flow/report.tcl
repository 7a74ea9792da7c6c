# ============================================================================
# report.tcl : figures of the routed trim logic at one corner
# ============================================================================

foreach name {REPORT_CORNER LIB_FILE FINAL_ODB FINAL_SPEF SDC_FILE FIGURES_FILE} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "report.tcl: $name is not set"
  }
}
set corner $::env(REPORT_CORNER)

# ----------------------------------------------------------------------------
# Routed design
# ----------------------------------------------------------------------------

# A session loads one Liberty corner only. With several corners defined,
# OpenSTA mixes their views in the state-dependent leakage of the flip-flops
# (61.9 nW at tt against 0.59 nW alone) and moves the fast setup slack by
# about 25 ps.
read_liberty $::env(LIB_FILE)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)
check_setup -verbose

set block [ord::get_db_block]
set figures {}

# STA reports a side with no constrained path as a slack of about 1e30 s.
proc checked_figure { name value limit } {
  if { ![string is double -strict $value] || abs($value) > $limit } {
    error "report.tcl: $name is not a usable figure ($value)"
  }
  return $value
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

if { $corner eq "slow" || $corner eq "fast" } {
  set setup [sta::worst_slack -max]
  set hold [sta::worst_slack -min]
  lappend figures setup_slack_${corner}_ns [checked_figure setup $setup 1e6] %.4f
  lappend figures hold_slack_${corner}_ns [checked_figure hold $hold 1e6] %.4f
}

# ----------------------------------------------------------------------------
# Violations and leakage
# ----------------------------------------------------------------------------

if { $corner eq "typical" } {
  if { ![info exists ::env(DRC_REPORT)] || $::env(DRC_REPORT) eq "" } {
    error "report.tcl: DRC_REPORT is not set"
  }
  drt::check_drc -output_file $::env(DRC_REPORT) -marker_name final_drc
  set category [$block findMarkerCategory final_drc]
  if { $category eq "NULL" } {
    error "report.tcl: check_drc left no marker category"
  }
  set drc_errors [$category getMarkerCount]

  # A signal net is unconnected when it has fewer than two terminals or no
  # routed wire, and a cell input or port is unconnected when it has no net.
  set unconnected 0
  foreach net [$block getNets] {
    if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
      continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if { $terminals < 2 || [$net getWire] eq "NULL" } {
      incr unconnected
    }
  }
  foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
      if { [$iterm getSigType] in {SIGNAL CLOCK} && [$iterm getIoType] eq "INPUT" \
             && [$iterm getNet] eq "NULL" } {
        incr unconnected
      }
    }
  }
  foreach bterm [$block getBTerms] {
    if { [$bterm getNet] eq "NULL" } {
      incr unconnected
    }
  }

  puts "drc_errors $drc_errors unconnected $unconnected"
  lappend figures violations [expr {$drc_errors + $unconnected}] %d

  # The first four entries of design_power are the totals: internal,
  # switching, leakage and all, in watts.
  report_power
  set leakage_w [lindex [sta::design_power [sta::cmd_scene]] 2]
  lappend figures leakage_nw [checked_figure leakage [expr {$leakage_w * 1e9}] 1e6] %.4f
}

if { [llength $figures] == 0 } {
  error "report.tcl: unknown corner $corner"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set file [open $::env(FIGURES_FILE) a]
foreach {name value form} $figures {
  puts $file [format "%s = $form" $name $value]
}
close $file
