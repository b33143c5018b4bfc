# Write the SDF of every scene
source [file join [file dirname [info script]] scenes.tcl]

foreach {scene library} $scenes {
  write_sdf -scene $scene -digits 6 -no_timestamp -no_version [file join $::env(WUQRIT_OUT) $scene.sdf]
}
