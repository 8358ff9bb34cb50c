source layout/gencell.tcl

# STRAIGHT RES_HIGH_PO UNIT OF THE RESISTOR ARRAY
set devices {
    kr_res_unit sky130_fd_pr__res_high_po_2p85 {w 2.85 l 14.66 nx 1 guard 0}
}  ;# name, generator, parameters

run_devices res_unit res_unit_top $devices
