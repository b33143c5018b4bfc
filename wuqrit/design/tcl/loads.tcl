# Every net's driver, fan-out and capacitance at every scene, in farads
source [file join [file dirname [info script]] scenes.tcl]

proc farads {value} {
  return [format %.9e $value]
}

proc cell_of {pin} {
  return [get_property [$pin instance] ref_name]
}

set names {}
foreach net [get_nets *] {
  lappend names [get_full_name $net]
}

set out [open $::env(WUQRIT_OUT) w]
puts $out "age,net,driver,driver_cell,fanout,fanout_cells,ports,wire_f,port_f,pin_min_f,pin_max_f,total_min_f,total_max_f"
foreach {scene library} $scenes {
  set found [sta::find_scene $scene]
  foreach name [lsort $names] {
    set net [get_nets $name]
    set drivers {}
    set driver_cells {}
    set fanout {}
    set fanout_cells {}
    set ports {}
    set port_load 0.0

    # Sort the pins by kind
    foreach pin [sta::net_driver_pins $net] {
      if {[$pin is_top_level_port]} {
        lappend ports [get_full_name $pin]
      } else {
        lappend drivers [get_full_name $pin]
        lappend driver_cells [cell_of $pin]
      }
    }
    foreach pin [sta::net_load_pins $net] {
      if {[$pin is_top_level_port]} {
        lappend ports [get_full_name $pin]
        set port_load [expr {$port_load + [sta::port_ext_pin_cap [get_ports [get_full_name $pin]] max]}]
      } else {
        lappend fanout [get_full_name $pin]
        lappend fanout_cells [cell_of $pin]
      }
    }

    # Write the row
    set caps [list [farads [$net wire_capacitance $found max]] [farads $port_load] \
                [farads [$net pin_capacitance $found min]] [farads [$net pin_capacitance $found max]] \
                [farads [$net capacitance $found min]] [farads [$net capacitance $found max]]]
    set fields [list $scene [get_full_name $net]]
    foreach pins [list $drivers $driver_cells $fanout $fanout_cells $ports] {
      lappend fields [join $pins " "]
    }
    puts $out [join [concat $fields $caps] ,]
  }
}
close $out
puts "loads: [llength $names] nets at [expr {[llength $scenes] / 2}] scenes"
