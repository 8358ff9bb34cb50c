* klarefcal with its logic in d_cosim, supply ramp, clock, reset and four loads

.include $ROOT/cells/klarefcal.spice
.include $ROOT/logic/kr_cal_sar_cosim.spice

* SUPPLY
VDD vdd_src 0 PWL(0 0 10u {vdd})
RDD vdd_src vdd 2
VSS vss 0 0

* CLOCK, RESET AND ENABLE
* clk_mhz with 5 ns edges and reset released after the ramp, each through 1 kOhm. en is tied to the
* supply, as a chip that keeps the bias on would tie it.
.param clk_mhz=1
VCK ck_src 0 PULSE(0 {vdd} {0.5u/clk_mhz} 5n 5n {1u/clk_mhz/2 - 5n} {1u/clk_mhz})
RCK ck_src clk 1k
VRS rs_src 0 PWL(0 0 11u 0 11.005u {vdd})
RRS rs_src rst_n 1k
REN vdd en 1k

XSAR vdd vss clk rst_n cmp ready l5 l4 l3 l2 l1 l0 lcal ldone kr_cal_sar_cosim
XDUT vdd vss iout0 iout1 iout2 iout3 trim5 trim4 trim3 trim2 trim1 trim0 cal clk cmp done en ready klarefcal

* CODE HOLD
* The logic drives trim, cal and done through RA. A held-code sweep alters RA open and RH to 1 kOhm,
* so that VH holds the code that the logic found. VHD holds done low there, which shorts the branch
* filters: their resistors carry no DC current, and a settled point needs no wait for their corner.
RA5 l5 trim5 1k
RA4 l4 trim4 1k
RA3 l3 trim3 1k
RA2 l2 trim2 1k
RA1 l1 trim1 1k
RA0 l0 trim0 1k
RAC lcal cal 1k
RAD ldone done 1k
RH5 h5 trim5 1e12
RH4 h4 trim4 1e12
RH3 h3 trim3 1e12
RH2 h2 trim2 1e12
RH1 h1 trim1 1e12
RH0 h0 trim0 1e12
RHC hcal cal 1e12
RHD hdone done 1e12
VH5 h5 0 0
VH4 h4 0 0
VH3 h3 0 0
VH2 h2 0 0
VH1 h1 0 0
VH0 h0 0 0
VHC hcal 0 0
VHD hdone 0 0

* LOADS
* each branch into 0.3 V until 120 us, then into 1.1 V, over a long line
VL0 lo0 0 PWL(0 0.3 120u 0.3 121u 1.1)
VL1 lo1 0 PWL(0 0.3 120u 0.3 121u 1.1)
VL2 lo2 0 PWL(0 0.3 120u 0.3 121u 1.1)
VL3 lo3 0 PWL(0 0.3 120u 0.3 121u 1.1)
RL0 iout0 lo0 1k
RL1 iout1 lo1 1k
RL2 iout2 lo2 1k
RL3 iout3 lo3 1k
CL0 iout0 0 2p
CL1 iout1 0 2p
CL2 iout2 0 2p
CL3 iout3 0 2p
