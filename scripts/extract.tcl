# Regulator extraction with resistance on the supply nets

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Read the ports of the named .subckt, or of the first one when no name is given
proc subckt_ports {path {cell ""}} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        if {$cell eq "" || [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$path has no .subckt $cell"
}

# Count the resistors that touch a piece of each net
proc resistor_counts {path nets} {
    set handle [open $path]
    set counts [dict create]
    foreach net $nets {
        dict set counts $net 0
    }
    while {[gets $handle line] >= 0} {
        if {![string match {R*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        foreach net $nets {
            if {[string match "$net.*" [lindex $words 1]] || [string match "$net.*" [lindex $words 2]]} {
                dict incr counts $net
            }
        }
    }
    close $handle
    return $counts
}

# Zero the capacitance of every resistor node in a .res.ext file
proc clear_node_capacitance {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set cleared {}
    foreach line $lines {
        if {[string match {killnode *} $line]} {
            error "$path drops the node [lindex $line 1] and its coupling capacitance"
        }
        if {[regexp {^(rnode \S+ \S+) \S+ (.*)$} $line -> head tail]} {
            set line "$head 0 $tail"
        }
        lappend cleared $line
    }
    set handle [open $path w]
    puts -nonewline $handle [join $cleared "\n"]
    close $handle
}

proc run {} {
    set cell [require PEX_CELL]
    set gds [file normalize [require PEX_GDS]]
    set schematic [file normalize [require PEX_SCHEMATIC]]
    set output [file normalize [require PEX_OUT]]
    set work [file normalize [require PEX_WORK]]
    set nets [expr {[info exists ::env(PEX_NETS)] ? $::env(PEX_NETS) : "VIN VOUT"}]
    file mkdir $work [file dirname $output]

    # Read and flatten the layout
    puts "extract: reading $gds"
    crashbackups stop
    drc off
    if {![file isfile $gds]} {
        error "no layout $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds has no cell $cell"
    }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    select top cell

    # Number the ports as the schematic orders them
    set ports [subckt_ports $schematic $cell]
    set index 1
    foreach port $ports {
        if {[port $port index -quiet] eq ""} {
            error "$cell has no port label $port"
        }
        port $port index $index
        incr index
    }
    puts "extract: ports $ports"

    # Extract devices and every capacitance
    extract path $work
    extract do capacitance
    extract do coupling
    extract all

    # Add wire resistance on the listed nets only
    # VSS is left out on purpose. Its guard rings and taps carry microamperes but
    # would add some 46,000 resistors. An empty list must skip extresist, which
    # would otherwise take every net.
    if {[llength $nets] > 0} {
        puts "extract: resistance on $nets"
        foreach net $nets {
            extresist include $net
        }
        extresist all

        # Magic 8.3.629 keeps a net's whole capacitance on its original node and
        # adds the pieces' own estimate on top, which counts the ground capacitance
        # of VIN and VOUT twice. Clear the pieces' share to keep Magic's figure.
        # Where extresist removes the original node instead (killnode, seen on
        # unlabelled nets and with a threshold set), the net loses its coupling
        # capacitance and VOUT its port, so that is refused.
        clear_node_capacitance [file join $work $cell.res.ext]
    } else {
        puts "extract: no wire resistance"
    }

    # Write one flat subcircuit with every capacitor kept
    ext2spice lvs
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist [expr {[llength $nets] > 0 ? "on" : "off"}]
    # Write next to the target and rename only once every check below has passed
    set draft $output.draft
    file delete -force $output $draft
    ext2spice -p $work -o $draft

    # Check the port order and that every listed net got its resistors
    set written [subckt_ports $draft]
    if {$written ne $ports} {
        error "$output has ports ($written), the schematic has ($ports)"
    }
    dict for {net count} [resistor_counts $draft $nets] {
        if {$count == 0} {
            error "$output has no resistor on $net"
        }
        puts "extract: $count resistors on $net"
    }
    file rename $draft $output
    puts "extract: wrote $output"
}

if {[catch run message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
