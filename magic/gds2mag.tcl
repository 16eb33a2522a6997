# ============================================================================
# magic/gds2mag.tcl   Magic view of one cell from its GDS
# ============================================================================

proc fail {message} {
    puts stderr "gds2mag: $message"
    exit 1
}

proc hierarchy {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        foreach name [hierarchy $child] {
            if {[lsearch -exact $cells $name] < 0} {
                lappend cells $name
            }
        }
    }
    return $cells
}

# inputs
foreach name {CELL GDS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set cell $::env(CELL)
set gds  $::env(GDS)

# A wrong PDK_ROOT makes the PDK's magicrc quit with status 0 before this
# script runs, and only the missing .mag shows it. A wrong rcfile stops here.
if {[tech name] ne "sky130A"} {
    fail "technology is '[tech name]', not sky130A (check PDK_ROOT)"
}
if {![file readable $gds]} {
    fail "cannot read $gds"
}

# read and check
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "cell $cell is not in $gds"
}

# Subcells are saved beside the cell, so that the .mag view loads whole.
file delete -force $cell.mag
load $cell
writeall force {*}[hierarchy $cell]
if {![file exists $cell.mag]} {
    fail "$cell.mag was not written"
}
puts "gds2mag: wrote $cell.mag"
quit -noprompt
