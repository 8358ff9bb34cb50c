.subckt kr_wire_load vdd vss pg pcas a b ma mb inp inn amp_out g0 g1 g2 g3 iout0 iout1 iout2 iout3
* Estimated wire loads of the schematic, dropped net by net as blocks are drawn.
* About 0.1 fF/um of metal 2 over the routes planned between blocks.
CPG pg vdd 50f $ about 500 um, pg reaches every mirror
CPC pcas vdd 40f
CA a vss 15f
CB b vss 15f
CMA ma vss 10f
CMB mb vss 10f
CINP inp vss 10f
CINN inn vss 10f
CAO amp_out vss 20f

* BRANCH GATES
* About 150 um from the filter to the branch's units, beside the next branch's gate and its own output.
* What goes to vss sets the rejection's floor, so it is counted high.
CG0 g0 vss 15f
CG1 g1 vss 15f
CG2 g2 vss 15f
CG3 g3 vss 15f
CG01 g0 g1 2f
CG12 g1 g2 2f
CG23 g2 g3 2f
CGO0 g0 iout0 2f
CGO1 g1 iout1 2f
CGO2 g2 iout2 2f
CGO3 g3 iout3 2f
.ends kr_wire_load
