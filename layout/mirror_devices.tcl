# Devices of kr_core_mirror, drawn by the kit's own generator so that Magic's extraction recognises
# them with their junction areas. Run from the project's root.
set output build/layout/devices/kr_mirror_devices.gds

# name, generator, parameters
set devices {
    kr_mirror_unit sky130_fd_pr__pfet_01v8_lvt {w 10 l 8 nf 1 m 1 guard 0}
    kr_mirror_cascode sky130_fd_pr__pfet_01v8_lvt {w 10 l 1 nf 2 m 1 guard 0}
    kr_mirror_nunit sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 1 m 1 guard 0 botc 0}
    kr_mirror_res sky130_fd_pr__res_high_po_0p35 {w 0.35 l 37.5 nx 12 guard 0}
}

if {[catch {
    load kr_mirror_devices
    set x 0
    foreach {name generator parameters} $devices {
        box $x 0 $x 0
        set before [cellname list allcells]
        magic::gencell sky130::$generator $name {*}$parameters

        # The generator gives each cell a random suffix, so fix its name.
        set generated {}
        foreach cell [cellname list allcells] {
            if {[lsearch -exact $before $cell] < 0 && [string match ${generator}_* $cell]} {
                lappend generated $cell
            }
        }
        if {[llength $generated] != 1} { error "the generator drew [llength $generated] cells for $name" }
        cellname rename [lindex $generated 0] $name
        load kr_mirror_devices
        incr x 200
    }
    gds write $output
} problem]} {
    puts stderr "mirror_devices.tcl: $problem"
    exit 1
}
quit -noprompt
