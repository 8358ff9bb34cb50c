# Straight res_high_po unit for the resistor array, drawn by the kit's own generator
# so that Magic's extraction recognises it. Run from the project's root.
set output build/layout/devices/kr_res_unit.gds

if {[catch {
    load kr_res_unit_top
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 runit w 2.85 l 14.66 nx 1 guard 0

    # The generator gives the cell a random suffix, so fix its name.
    set generated [lsearch -inline -glob [cellname list allcells] sky130_fd_pr__res_high_po_2p85_*]
    if {$generated eq ""} { error "the generator drew no cell" }
    cellname rename $generated kr_res_unit
    load kr_res_unit
    gds write $output
} problem]} {
    puts stderr "res_unit.tcl: $problem"
    exit 1
}
quit -noprompt
