# Flat C-only extraction of kit cells

# Magic takes no script arguments in batch mode, so the GDS and the cell names come from
# WUQRIT_GDS and WUQRIT_CELLS. Each cell is written to CELL.raw.spice in the current folder.

proc wuqrit_extract {} {
    global env
    foreach name {WUQRIT_GDS WUQRIT_CELLS} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set gds $env(WUQRIT_GDS)
    set cells $env(WUQRIT_CELLS)
    if {![file readable $gds]} {
        error "cannot read GDS $gds"
    }

    gds readonly true
    gds read $gds
    set loaded [cellname list allcells]

    # C-only: device parasitics and coupling capacitance, no wire resistance
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice scale off

    foreach cell $cells {
        # A cell that the GDS does not hold would otherwise come from the .mag search path
        if {[lsearch -exact $loaded $cell] < 0} {
            error "no cell $cell in $gds"
        }
        load $cell
        select top cell
        set flat ${cell}_flat
        flatten $flat
        load $flat
        extract all
        ext2spice -o $cell.raw.spice
        if {![file exists $cell.raw.spice]} {
            error "ext2spice wrote no $cell.raw.spice"
        }
        puts stdout "wuqrit-extracted $cell"
        flush stdout
    }
}

if {[catch {wuqrit_extract} message]} {
    puts stdout "wuqrit-error: $message"
    flush stdout
    exit 1
}
puts stdout "wuqrit-done"
flush stdout
quit -noprompt
