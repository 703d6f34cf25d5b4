# ----------------------------------------------------------------------------
# extract.tcl    Magic reference netlist of one cell between taps
# ----------------------------------------------------------------------------

set tap uxel5v__tap_1

# Readers

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc subckt_ports {path cell} {
    set line ""
    foreach raw [split [read_text $path] "\n"] {
        if {$line ne ""} {
            if {[string index $raw 0] ne "+"} {
                break
            }
            append line " " [string range $raw 1 end]
        } elseif {[regexp -nocase {^\s*\.subckt\s} $raw]} {
            set line $raw
        }
    }
    if {$line eq ""} {
        error "no .SUBCKT line in $path"
    }
    set tokens [regexp -all -inline {\S+} $line]
    if {[lindex $tokens 1] ne $cell} {
        error "the .SUBCKT line of $path is for [lindex $tokens 1], not $cell"
    }
    set ports [lrange $tokens 2 end]
    if {[llength $ports] == 0} {
        error "the .SUBCKT line of $path has no ports"
    }
    foreach name $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.\[\]<>]*$} $name]} {
            error "port \"$name\" of $path is not a net name"
        }
        if {[llength [lsearch -all -exact $ports $name]] > 1} {
            error "port $name appears twice in $path"
        }
    }
    return $ports
}

proc lef_width {path} {
    if {![regexp {SIZE\s+([0-9.]+)\s+BY} [read_text $path] -> width]} {
        error "no SIZE in $path"
    }
    return $width
}

# Flow

proc extract_cell {cell build out tap} {
    set gds     [file join $build gds $cell.gds]
    set tap_gds [file join $build gds $tap.gds]
    set cdl     [file join $build cells $cell.cdl]
    set work    [file join $out $cell]
    set spice   [file join $out $cell.spice]

    if {$cell eq $tap} {
        error "$tap is the tap itself"
    }
    foreach path [list $gds $tap_gds] {
        if {![file isfile $path]} {
            error "missing $path"
        }
    }
    set ports     [subckt_ports $cdl $cell]
    set width     [lef_width [file join $build lef $cell.lef]]
    set tap_width [lef_width [file join $build lef $tap.lef]]

    # Delete the last result first, so a failed run leaves no netlist behind.
    file mkdir $work
    file delete -force $spice [file join $work $cell.ext] [file join $work $cell.spice]

    # layout
    gds read $gds
    gds read $tap_gds
    foreach name [list $cell $tap] {
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            error "no cell $name after reading the GDS"
        }
    }
    load $cell
    units microns

    # Port commands fail with "Box must be present" until a box is set, even
    # when they name the port.
    box values 0 0 0 0

    # taps at both side edges
    set taps {}
    foreach x [list [expr {-$tap_width}] $width] {
        box values $x 0 $x 0
        lappend taps [getcell $tap child 0 0]
    }
    if {[llength [lsort -unique $taps]] != 2 || [lsearch -exact $taps ""] >= 0
            || [cellname list children $cell] ne $tap} {
        error "taps not placed in $cell (instances \"$taps\")"
    }
    foreach instance $taps {
        flatten -doinplace $instance
    }

    # The childinst listing still names flattened instances, so the check
    # reads the list of child definitions and the cell's new extent instead.
    set children [cellname list children $cell]
    if {$children ne ""} {
        error "taps not flattened, $cell still holds $children"
    }
    select top cell
    lassign [box values] left bottom right top
    if {$left > -$tap_width || $right < $width + $tap_width} {
        error "$cell spans $left to $right um after flattening, the taps reach\
               -$tap_width to [expr {$width + $tap_width}] um"
    }
    select clear

    # port order from the CDL
    # A missing port only prints a message and returns an empty string, so
    # every name is queried before its index is set.
    set index 0
    foreach name $ports {
        incr index
        if {[port $name index] eq ""} {
            error "no port $name in the layout of $cell"
        }
        port $name index $index
    }
    if {[port first] != 1 || [port last] != $index} {
        error "ports run [port first] to [port last], the CDL has $index"
    }

    # extraction
    cd $work
    extract all
    if {![file isfile [file join $work $cell.ext]]} {
        error "extract wrote no $cell.ext"
    }
    ext2spice default
    ext2spice format ngspice
    ext2spice hierarchy on
    ext2spice subcircuit on
    ext2spice scale off
    ext2spice -o [file join $work $cell.spice]
    if {![file isfile [file join $work $cell.spice]]} {
        error "ext2spice wrote no $cell.spice"
    }
    file rename -force [file join $work $cell.spice] $spice
    puts "extract.tcl: $cell: $spice"
}

# Run
# CELL names the cell, BUILD (default build) holds its GDS, CDL and LEF, and
# OUT (default BUILD/magic) takes CELL.spice and the CELL/ work folder.
# An uncaught error leaves Magic at its prompt and quit -noprompt exits with
# 0, so every failure ends in exit 1.

set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : [file join $build magic]}]

if {$cell eq ""} {
    puts stderr "extract.tcl: set CELL to the cell name"
    exit 1
}
if {[catch {extract_cell $cell [file normalize $build] [file normalize $out] $tap} message]} {
    puts stderr "extract.tcl: $cell: $message"
    exit 1
}
exit 0
