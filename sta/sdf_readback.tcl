# run from the project root: HOP_CASE=short sta -no_init -no_splash -exit sta/sdf_readback.tcl
# the case is timed in OpenSTA on HopDelay's SDF alone, and the arrival at every sink and output edge must
# equal sink_delay_ps of build/delay/CASE.csv; HOP_DRIVER=linear_own reads CASE.linear_own.sdf and .csv

source [file join [file dirname [info script]] sinks.tcl]

set limit_ps 0.01

lassign [need_env HOP_CASE] case
set liberty build/lib/typ/hopdelay_typ.lib
set verilog tests/cases/$case/design.v
set files build/delay/$case
if {[info exists ::env(HOP_DRIVER)] && $::env(HOP_DRIVER) ne ""} {
  set files $files.$::env(HOP_DRIVER)
}
set sdf $files.sdf
set csv $files.csv
need_files [list $liberty $verilog $sdf $csv]

# hopdelay's rows by instance, output edge and sink
set stream [open $csv]
set lines [split [string trimright [read $stream] "\n"] "\n"]
close $stream
set header [split [lindex $lines 0] ,]
foreach column {instance cell output_edge sink sink_delay_ps} {
  set index($column) [lsearch -exact $header $column]
  if {$index($column) < 0} {
    fail "$csv: no column $column"
  }
}
set line_number 1
foreach line [lrange $lines 1 end] {
  incr line_number
  set fields [split $line ,]
  if {[llength $fields] != [llength $header]} {
    fail "$csv:$line_number: [llength $fields] fields against [llength $header] in the header"
  }
  set delay [lindex $fields $index(sink_delay_ps)]
  if {![string is double -strict $delay]} {
    fail "$csv:$line_number: sink_delay_ps '$delay' is not a number"
  }
  set key [list [lindex $fields $index(instance)] [lindex $fields $index(output_edge)] [lindex $fields $index(sink)]]
  if {[info exists expected($key)]} {
    fail "$csv:$line_number: a second row for $key"
  }
  set expected($key) [list [lindex $fields $index(cell)] $delay]
}
if {[array size expected] == 0} {
  fail "$csv has no rows"
}

# the SDF alone, without parasitics
run_checked $liberty [list read_liberty $liberty]
run_checked $verilog [list read_verilog $verilog]
run_checked "$case link" [list link_design $case]
run_checked $sdf [list read_sdf $sdf]
run_checked "$case timing" {sta::find_timing_cmd 1}
run_checked "$case sinks" {set rows [sink_rows]}

# every sink against its row
set misses 0
set points 0
set largest 0.0
foreach row $rows {
  lassign $row instance cell edge input_slew sink driver_pin sink_delay
  set key [list $instance $edge $sink]
  if {![info exists expected($key)]} {
    puts "MISS $key: no row in $csv"
    incr misses
    continue
  }
  lassign $expected($key) expected_cell expected_delay
  unset expected($key)
  if {$cell ne $expected_cell} {
    puts "MISS $key: cell $cell, $expected_cell in $csv"
    incr misses
    continue
  }
  set arrival [expr {$sink_delay * 1e12}]
  set difference [expr {abs($arrival - $expected_delay)}]
  incr points
  if {$difference > $largest} {
    set largest $difference
  }
  if {$difference > $limit_ps} {
    puts [format "MISS %s: OpenSTA %.4f ps, %s %.3f ps" $key $arrival $csv $expected_delay]
    incr misses
  }
}
foreach key [lsort [array names expected]] {
  puts "MISS $key: row of $csv without a sink in OpenSTA"
  incr misses
}

puts [format "readback %s: %d points, largest difference %.4f ps" [file tail $files] $points $largest]
if {$misses > 0} {
  puts "readback $case: [expr {$misses == 1 ? {1 miss} : "$misses misses"}]"
  exit 1
}
