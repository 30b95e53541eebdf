set capturing 0

# puts goes into OpenSTA's redirect too, so a capture still open is closed and shown first
proc fail {message} {
  global capturing
  if {$capturing} {
    set capturing 0
    puts -nonewline [sta::redirect_string_end]
  }
  puts "FAIL $message"
  exit 1
}

# output of a script that OpenSTA would print, with its Tcl status and result
proc capture {script} {
  global capturing
  sta::redirect_string_begin
  set capturing 1
  set status [catch {uplevel #0 $script} result]
  set capturing 0
  return [list [sta::redirect_string_end] $status $result]
}

# runs a script and fails on a Tcl error and on every warning or error that OpenSTA prints meanwhile
proc run_checked {what script} {
  lassign [capture $script] text status result
  if {$status != 0} {
    fail "$what: $result"
  }
  foreach line [split $text "\n"] {
    if {[regexp -nocase {warning|error} $line]} {
      fail "$what: $line"
    }
  }
}

# a load pin without a node in its net's parasitics is left out of the net by OpenSTA, with its
# capacitance, and only this report tells
proc unannotated_drivers {} {
  set text [lindex [capture {report_parasitic_annotation -report_unannotated}] 0]
  set drivers {}
  set counted 0
  set sections 0
  foreach line [split $text "\n"] {
    if {[regexp {^Found (\d+) (partially )?unannotated drivers\.$} $line -> count]} {
      incr sections
      incr counted $count
    } elseif {[regexp {^ (\S+)$} $line -> pin]} {
      lappend drivers $pin
    } elseif {![regexp {^(  \S+)?$} $line]} {
      fail "parasitic annotation report: unparsed line '$line'"
    }
  }
  if {$sections != 2 || [llength $drivers] != $counted} {
    fail "parasitic annotation report: $sections sections and [llength $drivers] of $counted drivers parsed"
  }
  return $drivers
}

# nets of a SPEF file that hold no resistor, by their full names
proc resistorless_nets {spef} {
  set stream [open $spef r]
  set names [dict create]
  set nets {}
  set net ""
  set section ""
  set resistors 0
  while {[gets $stream line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    set first [lindex $fields 0]
    if {$section eq "map" && [regexp {^\*\d+$} $first]} {
      dict set names $first [lindex $fields 1]
      continue
    }
    switch -glob -- $first {
      *NAME_MAP { set section map }
      *D_NET {
        set net [lindex $fields 1]
        if {[dict exists $names $net]} {
          set net [dict get $names $net]
        }
        set section ""
        set resistors 0
      }
      *RES { set section res }
      *CONN - *CAP { set section "" }
      *END {
        if {$net ne "" && $resistors == 0} {
          lappend nets $net
        }
        set net ""
        set section ""
      }
      default {
        if {$section eq "res" && [regexp {^\d+$} $first]} {
          incr resistors
        }
      }
    }
  }
  close $stream
  return $nets
}

# the values of environment variables that must be set and not empty
proc need_env {names} {
  set values {}
  foreach name $names {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      fail "$name is not set"
    }
    lappend values $::env($name)
  }
  return $values
}

proc need_calculator {calculator} {
  if {[lsearch -exact [sta::delay_calc_names] $calculator] < 0} {
    fail "OpenSTA has no delay calculator $calculator ([sta::delay_calc_names])"
  }
}

proc need_files {files} {
  foreach file $files {
    if {![file readable $file]} {
      fail "$file is missing"
    }
  }
}

proc vertex_of {pin} {
  return [lindex [$pin vertices] 0]
}

# an unset time is about 1e30 s in OpenSTA, and expr refuses a NaN
proc finite {seconds} {
  return [expr {![catch {expr {abs($seconds) < 1.0}} small] && $small}]
}

proc worst_arrival {pin edge what} {
  set path [sta::vertex_worst_arrival_path_rf [vertex_of $pin] $edge max]
  if {$path eq "NULL" || $path eq "" || ![finite [$path arrival]]} {
    fail "$what: no $edge arrival at [get_full_name $pin]"
  }
  return [list $path [$path arrival]]
}

proc slew_at {pin edge what} {
  set slew [[vertex_of $pin] slew $edge max]
  if {![finite $slew]} {
    fail "$what: no $edge slew at [get_full_name $pin]"
  }
  return $slew
}

# edge of the input pin that makes the output edge, so unate arcs only
proc input_edge {input output edge} {
  set edges {}
  foreach timing_edge [get_timing_edges -from $input -to $output] {
    foreach arc [$timing_edge timing_arcs] {
      if {[$arc to_edge_name] eq $edge && [lsearch -exact $edges [$arc from_edge_name]] < 0} {
        lappend edges [$arc from_edge_name]
      }
    }
  }
  if {[llength $edges] != 1} {
    fail "[get_full_name $input] to [get_full_name $output] $edge: [llength $edges] input edges, one is needed"
  }
  return [lindex $edges 0]
}

# one list a sink and output edge, times in seconds as OpenSTA keeps them whatever the Liberty units:
#   instance cell output_edge input_slew sink driver_pin sink_delay sink_slew driver
# the arrivals count from the driver's input pin, and the input slew is the port's when a port drives it
proc sink_rows {} {
  set rows {}
  foreach instance [sta::sort_by_full_name [sta::network_leaf_instances]] {
    set instance_name [get_full_name $instance]
    set cell [get_name [$instance cell]]
    foreach driver [sta::sort_by_full_name [get_pins -of_objects $instance]] {
      if {![$driver is_driver]} continue
      set net [$driver net]
      if {$net eq "NULL" || $net eq ""} continue
      foreach edge {fall rise} {
        foreach sink [sta::sort_by_full_name [sta::net_load_pins $net]] {
          set sink_name [get_full_name $sink]
          set what "$instance_name $edge $sink_name"
          lassign [worst_arrival $sink $edge $what] path sink_arrival
          set pins [$path pins]
          if {[llength $pins] < 3 || [lindex $pins 1] ne $driver} {
            fail "$what: the worst path does not pass [get_full_name $driver] and an input pin"
          }

          set input [lindex $pins 2]
          set from [input_edge $input $driver $edge]
          set input_arrival [lindex [worst_arrival $input $from $what] 1]
          set driver_arrival [lindex [worst_arrival $driver $edge $what] 1]

          set source $input
          if {[llength $pins] > 3 && [[lindex $pins 3] is_top_level_port]} {
            set source [lindex $pins 3]
          }
          set input_slew [slew_at $source $from $what]
          set sink_slew [slew_at $sink $edge $what]

          lappend rows [list $instance_name $cell $edge $input_slew $sink_name \
                          [expr {$driver_arrival - $input_arrival}] [expr {$sink_arrival - $input_arrival}] $sink_slew \
                          [get_full_name $driver]]
        }
      }
    }
  }
  return $rows
}

proc ps {seconds} {
  return [format %.3f [expr {$seconds * 1e12}]]
}
