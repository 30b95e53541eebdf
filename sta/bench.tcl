# run from the project root by benches/bench.sh:
#   HOP_BENCH_DIR=DIR HOP_CALCULATOR=dmp_ceff_elmore HOP_LIBERTY=LIB sta -no_init -no_splash -exit sta/bench.tcl
# times the chain in DIR, writes DIR/sta.CALCULATOR.sdf and prints the worst arrival at the port out

source [file join [file dirname [info script]] sinks.tcl]

lassign [need_env {HOP_BENCH_DIR HOP_CALCULATOR HOP_LIBERTY}] dir calculator liberty
need_files [list $liberty $dir/design.v $dir/design.spef $dir/design.sdc]
need_calculator $calculator

run_checked $liberty [list read_liberty $liberty]
run_checked $dir/design.v [list read_verilog $dir/design.v]
run_checked "chain link" {link_design chain}
run_checked $dir/design.spef [list read_spef $dir/design.spef]
run_checked $dir/design.sdc [list read_sdc $dir/design.sdc]
run_checked "delay calculator $calculator" [list set_delay_calculator $calculator]
run_checked "chain timing" {sta::find_timing_cmd 1}
run_checked "chain SDF" [list write_sdf -no_timestamp $dir/sta.$calculator.sdf]

set worst 0
foreach edge {rise fall} {
  set arrival [lindex [worst_arrival [sta::find_pin out] $edge "port out"] 1]
  if {$arrival > $worst} {
    set worst $arrival
  }
}
puts [format "arrival at out: %.3f ps" [expr {$worst * 1e12}]]
