# Read a routed design with one scene per age
# Each age reads the SPEF under its own name: with one parasitic set shared by the scenes, OpenSTA
# reduced it with the first scene's pin capacitances, and an aged net's total came out wrong. The
# constraints are read after the scenes, which would otherwise lose them (set_load among them).
set scenes {}
foreach {scene liberty library} $::env(WUQRIT_SCENES) {
  read_liberty $liberty
  lappend scenes $scene $library
}
read_verilog $::env(WUQRIT_NETLIST)
link_design $::env(WUQRIT_TOP)
foreach {scene library} $scenes {
  read_spef -name routed_$scene $::env(WUQRIT_SPEF)
}
foreach {scene library} $scenes {
  define_scene $scene -liberty $library -spef routed_$scene
}
read_sdc $::env(WUQRIT_SDC)
