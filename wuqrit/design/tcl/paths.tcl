# The worst paths of a routed design at one corner: their points, the timing group that STA took at each
# stage, the loads of the output ports, and a write_path_spice deck of each path

# Read the design
read_liberty $::env(WUQRIT_LIBERTY)
read_verilog $::env(WUQRIT_NETLIST)
link_design $::env(WUQRIT_TOP)
read_spef $::env(WUQRIT_SPEF)
read_sdc $::env(WUQRIT_SDC)

proc rise_fall {edge} {
  return [expr {$edge eq "^" ? "rise" : "fall"}]
}

set out [file normalize $::env(WUQRIT_OUT)]
set points [open [file join $out points.csv] w]
puts $points "path,pin,port,edge,arrival_ns,slew_ns"
set groups [open [file join $out groups.csv] w]
puts $groups "path,from_pin,to_pin,when,from_edge,to_edge,delay_ns"
set ports [open [file join $out ports.csv] w]
puts $ports "port,load_f"
foreach port [all_outputs] {
  puts $ports "[get_full_name $port],[format %.9g [sta::port_ext_pin_cap $port max]]"
}
close $ports

# The worst path to each of the worst endpoints
set found [find_timing_paths -path_delay max -group_path_count $::env(WUQRIT_COUNT) -endpoint_path_count 1 \
             -sort_by_slack]
set index 0
set decks {}
foreach path $found {
  incr index
  set pins {}
  set previous ""
  foreach point [get_property $path points] {
    set pin [get_property $point pin]
    set name [get_full_name $pin]
    set edge [rise_fall [$point edge]]
    lappend pins [list $name $edge]
    puts $points [join [list $index $name [$pin is_top_level_port] $edge \
                          [format %.9g [get_property $point arrival]] \
                          [format %.9g [get_property $pin slew_max_$edge]]] ,]

    # Every timing group from the stage's input to its output, with its delay on this path's edges
    if {$previous ne "" && ![$pin is_top_level_port] && [$pin is_driver]} {
      foreach {from from_edge} $previous {}
      foreach group [get_timing_edges -from $from -to $name] {
        foreach arc [$group timing_arcs] {
          if {[$arc from_edge_name] eq $from_edge && [$arc to_edge_name] eq $edge} {
            set delays [$group arc_delay_strings $arc 0 9]
            puts $groups [join [list $index $from $name [$group cond] $from_edge $edge [lindex $delays end]] ,]
          }
        }
      }
    }
    set previous [list $name $edge]
  }

  # The path found again by every pin it passes and its last edge
  set first [lindex $pins 0 0]
  foreach {last last_edge} [lindex $pins end] {}
  set args [list -from $first]
  foreach item [lrange $pins 1 end-1] {
    lappend args -through [lindex $item 0]
  }
  lappend args -${last_edge}_to $last
  lappend decks $index $args
}
close $points
close $groups

# A deck of each path, once every path is read: write_path_spice searches again, which frees the paths found
foreach {index args} $decks {
  write_path_spice -path_args $args -spice_file [file join $out path_$index] \
    -lib_subckt_file $::env(WUQRIT_CELLS) -model_file $::env(WUQRIT_MODELS) -power VPWR -ground VGND \
    -simulator ngspice
}
puts "paths: $index paths of $::env(WUQRIT_TOP)"
