# Each device is drawn by the kit's own generator, so that Magic's extraction recognises it with its
# junction areas, and the set is written as one GDS library. Run from the project's root.
proc write_devices {library devices output} {
    load $library
    set x 0
    foreach {name generator parameters} $devices {
        box $x 0 $x 0
        set before [cellname list allcells]
        magic::gencell sky130::$generator ${name}_inst {*}$parameters

        # The generator gives each cell a random suffix, so the new one is found and renamed.
        set generated {}
        foreach cell [cellname list allcells] {
            if {[lsearch -exact $before $cell] < 0 && [string match ${generator}_* $cell]} {
                lappend generated $cell
            }
        }
        if {[llength $generated] != 1} { error "the generator drew [llength $generated] cells for $name" }
        cellname rename [lindex $generated 0] $name
        load $library
        incr x 4000
    }
    gds write $output
}

proc run_devices {script library devices} {
    if {[catch {write_devices $library $devices build/layout/devices/$script.gds} problem]} {
        puts stderr "$script.tcl: $problem"
        exit 1
    }
    quit -noprompt
}
