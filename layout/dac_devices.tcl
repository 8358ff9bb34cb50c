set output build/layout/devices/dac_devices.gds

# DEVICES
# Drawn by the kit's own generator, so that Magic's extraction recognises them with their junction areas
set devices {
    dac_unit   sky130_fd_pr__nfet_01v8     {w 1 l 20 nf 1 m 1 guard 0}
    dac_switch sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 nf 1 m 1 guard 0}
    dac_pinv   sky130_fd_pr__pfet_01v8     {w 0.84 l 0.15 nf 1 m 1 guard 1 viagt 100}
    dac_ref    sky130_fd_pr__pfet_01v8_lvt {w 2 l 8 nf 1 m 1 guard 1 viagt 100}
    dac_diode  sky130_fd_pr__nfet_01v8     {w 28 l 2 nf 1 m 1 guard 0}
}  ;# name, device, parameters

if {[catch {
    load dac_devices
    set x 0
    foreach {name device parameters} $devices {
        # The generator names its cells with a random suffix, so each new one is found and renamed.
        set before [cellname list allcells]
        box $x 0 $x 0
        magic::gencell sky130::$device ${name}_inst {*}$parameters
        set generated {}
        foreach cell [cellname list allcells] {
            if {[lsearch -exact $before $cell] < 0 && [string match ${device}_* $cell]} { lappend generated $cell }
        }
        if {[llength $generated] != 1} { error "no single new cell for $name: $generated" }
        cellname rename [lindex $generated 0] $name
        incr x 4000
    }
    load dac_devices
    gds write $output
} problem]} {
    puts stderr "dac_devices.tcl: $problem"
    exit 1
}
quit -noprompt
