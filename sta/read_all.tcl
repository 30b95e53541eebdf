# run from the project root: sta -no_init -exit sta/read_all.tcl
# every Liberty, SPEF and SDF that HopDelay wrote is read; any warning or error fails

set failures 0
set read_count 0

proc read_checked {what script} {
  global failures read_count
  sta::redirect_string_begin
  set status [catch {uplevel #0 $script} message]
  set text [sta::redirect_string_end]
  incr read_count
  if {$status != 0} {
    puts "FAIL $what: $message"
    incr failures
  }
  foreach line [split $text "\n"] {
    if {[regexp -nocase {warning|error} $line]} {
      puts "FAIL $what: $line"
      incr failures
    }
  }
  if {$status == 0 && $failures == 0} {
    puts "read $what"
  }
}

# the committed copies carry the same library names as the built ones, so OpenSTA reads them in a
# session of their own (HOP_LIBERTY=committed) with no cases
set committed [expr {[info exists ::env(HOP_LIBERTY)] && $::env(HOP_LIBERTY) eq "committed"}]
if {$committed} {
  set libs [lsort [glob -nocomplain liberty/*.lib]]
} else {
  set libs [lsort [glob -nocomplain build/lib/*/*.lib]]
}
if {[llength $libs] == 0} {
  puts "FAIL no Liberty file to read"
  exit 1
}
foreach lib $libs {
  read_checked $lib [list read_liberty $lib]
}

# each case is linked against the libraries that were just built
set cases [expr {$committed ? {} : [lsort [glob -nocomplain -type d tests/cases/*]]}]
set linked 0
foreach case $cases {
  set name [file tail $case]
  if {![file exists $case/design.v] || ![file exists tests/cases/$name.toml]} continue
  set sdf build/delay/$name.sdf
  if {![file exists $sdf]} {
    puts "FAIL $name: $sdf is missing"
    incr failures
    continue
  }
  read_checked $case/design.v [list read_verilog $case/design.v]
  read_checked "$name link" [list link_design $name]
  read_checked $case/design.spef [list read_spef $case/design.spef]
  read_checked $sdf [list read_sdf $sdf]
  incr linked
}
if {!$committed && $linked == 0} {
  puts "FAIL no case with design.v under tests/cases"
  incr failures
}

if {$failures > 0} {
  puts "read_all: $failures failures"
  exit 1
}
puts "read_all: $read_count files read with no warning"
