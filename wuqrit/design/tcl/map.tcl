# Map a design onto one Liberty file
set liberty $::env(WUQRIT_LIBERTY)
set top $::env(WUQRIT_TOP)

# Read the cells and the RTL
# The SCL cache is off because the Liberty files are rewritten in place.
yosys libcache -scl -disable
yosys read_liberty -lib $liberty
foreach source [split $::env(WUQRIT_RTL) "\n"] {
    yosys read_verilog $source
}

# Synthesise flat
yosys synth -top $top -flatten

# Map onto the cells
yosys abc -liberty $liberty
yosys opt_clean -purge

# Give plain names
# A generate block's instances are named like slice[0].first, which every later tool must escape.
yosys rename -unescape

# Write the cells as JSON
# The JSON is written ahead of the check, so a design that fails the check can still be
# refused cell by cell.
yosys write_json $::env(WUQRIT_JSON)
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $::env(WUQRIT_NETLIST)
