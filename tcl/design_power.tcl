# report_power of a mapped design for `ebcml design` (src/design/sta_design.h, run_sta_power) with the
# activities its ngspice check run had: every net's edges per clock cycle and its time high, at the
# check run's period. Read and constrained as tcl/design.tcl does (Liberty + SPEF, the SDC of
# spec/timing.yaml through the same environment), with one difference: the clock is declared without a
# source (a virtual clock of the same name and period) and its port annotated with its own activity,
# two edges per period at duty 0.5 (decks/design.sp's PULSE). OpenSTA 3.1 seeds its activity
# propagation at the graph's roots and leaves a clock port out of them, so in a design whose registers
# feed only each other (div4, lfsr8) no annotated pin was ever visited and report_power gave zero
# internal and switching power; from an annotated port the propagation reaches every pin. The port's
# input transition (EBCML_TCK_PS) is the one design.tcl gives it, so every CK pin has the same slew.
#   EBCML_LIBS, EBCML_NETLIST, EBCML_TOP, EBCML_SPEF, EBCML_CLOCK, EBCML_TCK_PS, EBCML_TIN_PS,
#   EBCML_DIN_PS, EBCML_COUT_FF, EBCML_DERATE_EARLY / _LATE: as tcl/design.tcl
#   EBCML_TREPORT_PS  the period of the check run (ps)
#   EBCML_ACTIVITY    a file of lines "pin <inst/pin> <edges per cycle> <duty>" (every instance output)
#                     and "port <name> <edges per cycle> <duty>" (every data input)
#   EBCML_SDC_OUT     where OpenSTA writes the SDC it applied (write_sdc)
# Prints EBC_POWER (report_power), then EBC_ACTIVITY: every instance pin's activity as OpenSTA used it
# ("EBC_ACT <pin> <transitions/s> <duty> <origin>"): the caller checks that each annotated pin is
# "user" and that the propagation reached every input pin.
source [file join [file dirname [info script]] design_load.tcl]
set period $::env(EBCML_TREPORT_PS)

create_clock -name clk -period $period
# (a virtual clock: all_inputs -no_clocks would keep the clock port)
set ins {}
foreach p [all_inputs] { if {[get_full_name $p] ne $clock} { lappend ins $p } }
io_constraints $ins
write_sdc $::env(EBCML_SDC_OUT)

set_power_activity -input_ports [get_ports $clock] -activity 2 -duty 0.5 -clock clk
set f [open $::env(EBCML_ACTIVITY) r]
while {[gets $f line] >= 0} {
  lassign $line kind name edges duty
  if {$kind eq "pin"} {
    set obj [get_pins -quiet $name]
  } elseif {$kind eq "port"} {
    set obj [get_ports -quiet $name]
  } else {
    error "design_power.tcl: $::env(EBCML_ACTIVITY): not a pin or port line: $line"
  }
  if {[llength $obj] != 1} { error "design_power.tcl: $::env(EBCML_ACTIVITY): no $kind $name in the design" }
  if {$kind eq "pin"} {
    set_power_activity -pins $obj -activity $edges -duty $duty -clock clk
  } else {
    set_power_activity -input_ports $obj -activity $edges -duty $duty -clock clk
  }
}
close $f

puts "EBC_POWER"
report_power -digits 6
puts "EBC_ACTIVITY"
foreach p [get_pins -of_objects [get_cells *]] {
  set dir [get_property $p direction]
  if {$dir eq "input" || $dir eq "output"} {
    lassign [get_property $p activity] density duty origin
    puts "EBC_ACT [get_full_name $p] $density $duty $origin"
  }
}
