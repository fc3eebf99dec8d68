proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc subcircuit_ports {path cell} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    set text [string tolower [read $file]]
    close $file
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $fields 2 end] *=*]
        }
    }
    fail "$path has no .subckt $cell"
}

proc abstract {cell gds netlist lef} {
    set ports [subcircuit_ports $netlist $cell]

    # layout
    if {![file exists $gds]} {
        fail "$gds is missing"
    }
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        fail "$gds has no cell $cell"
    }
    load $cell

    # ports numbered in the subcircuit's order, which the lef keeps for its pins
    # a label on a pin layer is read as a port already, with the pin shape as its area
    set index 1
    foreach name $ports {
        select top cell
        findlabel $name
        if {[catch {port $name index} found] || $found eq ""} {
            select area label
            port make $index
        } else {
            port $name index $index
        }
        if {[catch {port $name index} found] || $found ne $index} {
            fail "$cell has no label $name"
        }
        incr index
    }
    # supplies
    foreach name $ports {
        switch -- $name {
            vdd { port vdd use power }
            vss { port vss use ground }
        }
    }

    # abstract
    file mkdir [file dirname $lef]
    file delete -force $lef
    select top cell
    lef write $lef -hide
    if {![file exists $lef]} {
        fail "magic wrote no $lef"
    }
    puts "wrote $lef"
}

crashbackups stop
drc off

# make passes the cell and its files in the environment, because magic gives a script no arguments.
# every error ends magic here, since one outside a catch would leave it waiting at its prompt
if {[catch {abstract $env(CELL) $env(GDS) $env(NETLIST) $env(LEF)} problem]} {
    fail $problem
}
quit -noprompt
