# OpenSTA probe of the routed block for ratehalfclock.proof; the run file sets rhc() first.
# Every line on stdout is a record ("rhc ...") or part of a captured report section.

proc rhc_fail {message} {
  puts "rhc fail [string map {"\n" " "} $message]"
  exit 1
}

proc rhc_object {name} {
  set found [get_pins -quiet $name]
  if {[llength $found] == 0} {
    set found [get_ports -quiet $name]
  }
  if {[llength $found] != 1} {
    rhc_fail "no pin or port named $name"
  }
  return $found
}

# A report captured whole, so that a warning inside it breaks the parser instead of scrolling by.
proc rhc_section {kind name command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    rhc_fail "$kind $name: $message"
  }
  puts "rhc begin $kind $name"
  if {[string trim $text] != ""} {
    puts [string trimright $text "\n"]
  }
  puts "rhc end"
}

proc rhc_load {} {
  global rhc
  read_liberty $rhc(liberty)
  read_verilog $rhc(netlist)
  link_design $rhc(design)
  read_spef $rhc(spef)
}

proc rhc_period {name} {
  # a generated clock gets its waveform only when the clocks are next reported or timed
  sta::redirect_string_begin
  report_clock_properties
  sta::redirect_string_end
  return [[get_clocks $name] period]
}

proc rhc_clocks {} {
  global rhc
  create_clock -name $rhc(clock) -period $rhc(period) -waveform [list 0 $rhc(high)] [get_ports $rhc(clock)]
  set master [rhc_period $rhc(clock)]
  foreach generated $rhc(generated) {
    lassign $generated name source output edges
    create_generated_clock -name $name -source [get_pins $source] -master_clock $rhc(clock) \
      -edges $edges [get_pins $output]

    # OpenSTA takes the period of -edges {2 3 4} as (W + T) - W in single precision, one unit
    # in the last place short of T. The fall edge at T then lands a hair past the period and
    # setup checks from another clock's edge at 0 become zero-cycle paths. The third edge is
    # shifted by that rounding error so that the period is exactly the master's.
    set shift [expr {($master - [rhc_period $name]) * 1e9}]
    if {$shift != 0} {
      create_generated_clock -name $name -source [get_pins $source] -master_clock $rhc(clock) \
        -edges $edges -edge_shift [list 0 0 $shift] [get_pins $output]
    }
    set period [rhc_period $name]
    puts [format "rhc clock %s %.17g %.17g %.17g" $name $period $master $shift]
    if {$period != $master} {
      rhc_fail "generated clock $name has period $period s, not the master's $master s"
    }
  }
  set_propagated_clock [all_clocks]
  foreach {check value} $rhc(uncertainty) {
    set_clock_uncertainty -$check $value [all_clocks]
  }
}

proc rhc_survey {} {
  global rhc
  foreach cell $rhc(cells) {
    foreach instance [get_cells -quiet -filter "ref_name == $cell" *] {
      puts "rhc instance [get_full_name $instance] $cell"
    }
  }
}

# Pins from a clock source (a pin of sources or an input port) to a register clock pin, walked
# back through cells of one input. Returns the source and the pins between, source side first.
proc rhc_clock_path {pin sources} {
  set path {}
  set at $pin
  for {set step 0} {$step < 1000} {incr step} {
    set net [get_nets -of_objects [get_pins $at]]
    set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
    set ports [get_ports -quiet -of_objects $net -filter "direction == input"]
    if {[llength $drivers] == 0 && [llength $ports] == 1} {
      return [list [get_full_name $ports] $path]
    }
    if {[llength $drivers] != 1 || [llength $ports] != 0} {
      rhc_fail "the net at $at has [llength $drivers] driver pins and [llength $ports] input ports"
    }
    set driver [get_full_name $drivers]
    if {[lsearch -exact $sources $driver] >= 0} {
      return [list $driver $path]
    }
    set inputs [get_pins -quiet -of_objects [get_cells -of_objects $drivers] -filter "direction == input"]
    if {[llength $inputs] != 1} {
      rhc_fail "the clock path of $pin passes $driver, whose cell has [llength $inputs] inputs"
    }
    set at [get_full_name $inputs]
    set path [linsert $path 0 $at $driver]
  }
  rhc_fail "the clock path of $pin reaches no clock source"
}

# Every check that ends on a data pin, with the arrivals at its first and last points in seconds.
proc rhc_paths {} {
  global rhc
  if {[llength $rhc(data_pins)] == 0} {
    return
  }
  set ends [find_timing_paths -to [get_pins $rhc(data_pins)] -path_delay min_max \
              -group_path_count $rhc(path_count) -endpoint_path_count $rhc(path_count)]
  foreach end $ends {
    if {![$end is_check]} {
      continue
    }
    set points [get_property $end points]
    set first [lindex $points 0]
    set last [lindex $points end]
    puts [format "rhc path %s %s %s %s %s %.17g %.17g %.17g" [$end check_role] \
            [get_full_name [get_property $first pin]] [$first edge] \
            [get_full_name [get_property $last pin]] [$last edge] \
            [$end slack] [$first arrival] [$last arrival]]
  }
  puts "rhc path_count [llength $ends]"
}

if {[catch {
  rhc_load
  if {$rhc(survey)} {
    rhc_survey
  } else {
    rhc_clocks
    rhc_section check all {check_setup -no_clock -multiple_clock -generated_clocks -loops}
    set reported {}
    foreach name $rhc(arrival_pins) {
      set object [rhc_object $name]
      rhc_section arrival $name {report_arrival -digits 6 $object}
      rhc_section slews $name {report_slews -digits 6 $object}
      dict set reported $name 1
    }
    # arrivals along the paths below the clock sources only; the port side carries one value
    foreach pin $rhc(clock_paths) {
      lassign [rhc_clock_path $pin $rhc(clock_sources)] source path
      puts "rhc clock_path $pin $source $path"
      foreach name $path {
        if {[lsearch -exact $rhc(clock_sources) $source] >= 0 && ![dict exists $reported $name]} {
          set object [rhc_object $name]
          rhc_section arrival $name {report_arrival -digits 6 $object}
          dict set reported $name 1
        }
      }
    }
    foreach arc $rhc(arcs) {
      lassign $arc from to
      foreach analysis {max min} {
        rhc_section dcalc_$analysis $from {report_dcalc -from [get_pins $from] -to [get_pins $to] -$analysis -digits 6}
      }
    }
    rhc_paths
  }
} message]} {
  rhc_fail $message
}
puts "rhc done"
