# Time the divide-by-4 (ebcml divider) in OpenSTA: minimum clock period by bisection on the worst
# slack, from the Liberty alone (OpenSTA's latch checks and the clock pins' min_pulse_width: the
# fmax reported) and under the hand-off reading (a cross-check), then the worst path at a relaxed period.
#   EBCML_LIBS      Liberty files (space separated): the latch library and the pair-swap library
#   EBCML_NETLIST   structural Verilog (module div4), EBCML_SPEF its wires
#   EBCML_TCK_PS    clock transition (20-80 %); EBCML_COUT_FF the load on q4 (per side)
#   EBCML_DERATE_EARLY / EBCML_DERATE_LATE  set_timing_derate
#   EBCML_PERIOD_LO_PS / _HI_PS / _RES_PS   the period bisection: failing, passing, resolution
#   EBCML_SDC_OUT   where OpenSTA writes the SDC it applied at the path report's period (write_sdc)
# Every SDC value comes from spec/timing.yaml (sdc: divider, derates) through the environment., ps
#   EBCML_HANDOFF   "inst setup_ps ..." the opening-edge setup of every latch (src/divider/handoff.h)
#   EBCML_HANDOFF_MARGIN  the same without the CK->Q pushout (the margin alone)
#   EBCML_TPATH_PS  period of the path report, ps (0: twice the minimum period from the Liberty alone)
# Prints EBC_TMIN model=<m> ps=<T> for the readings, then report_checks of the worst path and, at that
# period, report_power (EBC_POWER) with every latch output toggling twice in four clock periods (the
# divide-by-4's own activity, as ngspice runs it).
# report_clock_min_period prints 0 for an all-latch design: the period is bisected instead, on
# "worst setup slack >= 0" (latch checks included), to EBCML_PERIOD_RES_PS.
foreach lib $::env(EBCML_LIBS) { read_liberty $lib }
read_verilog $::env(EBCML_NETLIST)
link_design div4
read_spef $::env(EBCML_SPEF)
# Every driver must be annotated from the SPEF (the caller checks the counts).
report_parasitic_annotation
set tck $::env(EBCML_TCK_PS)
set_load $::env(EBCML_COUT_FF) [get_ports q4]
set_timing_derate -early $::env(EBCML_DERATE_EARLY)
set_timing_derate -late $::env(EBCML_DERATE_LATE)

proc clock_at {period} {
  global tck
  create_clock -name ck -period $period [get_ports ck]
  set_clock_transition $tck [get_clocks ck]
}

# Whether the clock at its current period passes: worst setup slack >= 0 and, with_pw, no
# min_pulse_width violation (the clock pins' min_pulse_width groups against the clock's half periods).
proc passes {with_pw} {
  if {[sta::worst_slack_cmd max] < 0} { return 0 }
  if {$with_pw} {
    with_output_to_variable v { report_check_types -min_pulse_width -violators }
    if {[string match "*VIOLATED*" $v]} { return 0 }
  }
  return 1
}

# Smallest period (ps) that passes, between lo (failing) and hi (passing).
proc min_period {lo hi {with_pw 0}} {
  clock_at $hi
  if {![passes $with_pw]} { error "divider.tcl: period $hi ps does not pass" }
  clock_at $lo
  if {[passes $with_pw]} { error "divider.tcl: period $lo ps already passes" }
  while {$hi - $lo > $::env(EBCML_PERIOD_RES_PS)} {
    set mid [expr {0.5 * ($lo + $hi)}]
    clock_at $mid
    if {[passes $with_pw]} { set hi $mid } else { set lo $mid }
  }
  return $hi
}

# 1. OpenSTA's latch checks as they are: data may arrive after the opening edge and borrow up to
#    the closing edge minus setup_falling; the borrowed time passes on through the D->Q arc.
set t_borrow [min_period $::env(EBCML_PERIOD_LO_PS) $::env(EBCML_PERIOD_HI_PS)]
puts [format "EBC_TMIN model=opensta_borrow ps=%.3f" $t_borrow]

# 1b. From the Liberty alone, the fmax reported: the same with the latches' min_pulse_width checked
#     too, the phase width a two-phase chain of the latch needs (char/latch_chain.h).
set t_borrow_pw [min_period $::env(EBCML_PERIOD_LO_PS) $::env(EBCML_PERIOD_HI_PS) 1]
puts [format "EBC_TMIN model=opensta_borrow_pw ps=%.3f" $t_borrow_pw]

# 2. Cross-check, hand-off without the pushout: no borrowing, opening-edge margin only (for the report).
set_max_time_borrow 0 [get_pins */D]
foreach {inst s} $::env(EBCML_HANDOFF_MARGIN) {
  set_clock_uncertainty -setup $s [get_pins $inst/CK]
}
set t_margin [min_period $::env(EBCML_PERIOD_LO_PS) $::env(EBCML_PERIOD_HI_PS)]
puts [format "EBC_TMIN model=handoff_margin ps=%.3f" $t_margin]

# 3. Cross-check, hand-off: no borrowing (a late D costs more than it gains in these latches), and each latch
#    needs its D this long before its opening edge for its CK->Q arc to hold (10 % pushout).
set_max_time_borrow 0 [get_pins */D]
foreach {inst s} $::env(EBCML_HANDOFF) {
  set_clock_uncertainty -setup $s [get_pins $inst/CK]
}
set t_handoff [min_period $::env(EBCML_PERIOD_LO_PS) $::env(EBCML_PERIOD_HI_PS)]
puts [format "EBC_TMIN model=handoff ps=%.3f" $t_handoff]

set tpath $::env(EBCML_TPATH_PS)
if {$tpath <= 0} { set tpath [expr {2.0 * $t_borrow_pw}] }
clock_at $tpath
write_sdc $::env(EBCML_SDC_OUT)
puts [format "EBC_TPATH ps=%.3f" $tpath]
report_checks -path_delay max -digits 3 -fields {slew cap}
set_power_activity -pins [get_pins */Q] -activity 0.5
with_output_to_variable pw { report_power -digits 6 }
puts $pw
foreach line [split $pw "\n"] {
  if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> pi ps pl pt]} {
    puts [format "EBC_POWER internal=%s switching=%s leakage=%s total=%s" $pi $ps $pl $pt]
  }
}
