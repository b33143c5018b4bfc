# Read one SDF back and report what it left without annotation
read_liberty $::env(WUQRIT_LIBERTY)
read_verilog $::env(WUQRIT_NETLIST)
link_design $::env(WUQRIT_TOP)
read_sdc $::env(WUQRIT_SDC)
read_sdf $::env(WUQRIT_SDF)
report_annotated_delay -cell -net -from_in_ports -to_out_ports -report_unannotated
report_annotated_check -report_unannotated
