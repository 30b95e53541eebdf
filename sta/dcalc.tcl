# run from the project root:
#   HOP_CASE=short HOP_LIBRARY=kit HOP_CALCULATOR=arnoldi sta -no_init -no_splash -exit sta/dcalc.tcl
# HOP_LIBRARY is kit or own, and the sinks go to build/sta/CASE.LIBRARY.CALCULATOR.csv; HOP_CASE_DIR,
# HOP_OWN_LIBRARY and HOP_OUT name another case folder, own library and output folder

source [file join [file dirname [info script]] sinks.tcl]

lassign [need_env {HOP_CASE HOP_LIBRARY HOP_CALCULATOR}] case library calculator

switch -- $library {
  kit {
    if {![info exists ::env(PDK_ROOT)]} {
      fail "PDK_ROOT is not set"
    }
    set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
  }
  own {
    set liberty build/lib/typ/hopdelay_typ.lib
    if {[info exists ::env(HOP_OWN_LIBRARY)] && $::env(HOP_OWN_LIBRARY) ne ""} {
      set liberty $::env(HOP_OWN_LIBRARY)
    }
  }
  default {
    fail "HOP_LIBRARY is $library, not kit or own"
  }
}
need_calculator $calculator

# a failed run leaves no file behind
set folder build/sta
if {[info exists ::env(HOP_OUT)] && $::env(HOP_OUT) ne ""} {
  set folder $::env(HOP_OUT)
}
set out $folder/$case.$library.$calculator.csv
file delete $out

set dir tests/cases/$case
if {[info exists ::env(HOP_CASE_DIR)] && $::env(HOP_CASE_DIR) ne ""} {
  set dir $::env(HOP_CASE_DIR)
}
need_files [list $liberty $dir/design.v $dir/design.spef $dir/design.sdc]

run_checked $liberty [list read_liberty $liberty]
run_checked $dir/design.v [list read_verilog $dir/design.v]
run_checked "$case link" [list link_design $case]
run_checked $dir/design.spef [list read_spef $dir/design.spef]
run_checked $dir/design.sdc [list read_sdc $dir/design.sdc]
run_checked "delay calculator $calculator" [list set_delay_calculator $calculator]
run_checked "$case timing" {sta::find_timing_cmd 1}
run_checked "$case sinks" {set rows [sink_rows]}
if {[llength $rows] == 0} {
  fail "$case: no sink"
}
# OpenSTA leaves the load pins of a net without resistors out of its parasitics, with their capacitance.
# Its figures on such nets are written as it gives them and the nets are named; any other net whose
# parasitics are missing or leave out a load pin fails.
set unannotated [unannotated_drivers]
set resistorless [resistorless_nets $dir/design.spef]
set missing {}
set lumped {}
foreach row $rows {
  set driver [lindex $row 8]
  if {[lsearch -exact $unannotated $driver] < 0} continue
  set net [get_full_name [[get_pins $driver] net]]
  if {[lsearch -exact $resistorless $net] >= 0} {
    if {[lsearch -exact $lumped $net] < 0} {
      lappend lumped $net
    }
  } elseif {[lsearch -exact $missing $driver] < 0} {
    lappend missing $driver
  }
}
if {[llength $missing] > 0} {
  fail "$case: the parasitics of the nets driven by [join $missing { }] are missing or leave out load pins"
}
if {[llength $lumped] > 0} {
  puts "note: $case $library $calculator: OpenSTA leaves the load pins of [llength $lumped] nets without resistors\
    out of their parasitics: [join $lumped { }]"
}

file mkdir $folder
set part $out.part
set stream [open $part w]
puts $stream "instance,cell,output_edge,input_slew_ps,sink,driver_pin_ps,sink_delay_ps,sink_slew_ps"
foreach row $rows {
  lassign $row instance cell edge input_slew sink driver_pin sink_delay sink_slew
  puts $stream [join [list $instance $cell $edge [ps $input_slew] $sink [ps $driver_pin] [ps $sink_delay] \
                        [ps $sink_slew]] ,]
}
close $stream
file rename -force $part $out
puts "$out: [llength $rows] sinks"
