.subckt kr_supply_good vdd vss pg en good
* SUPPLY-GOOD DETECTOR
* good is high while vdd is above about 1.5 V (1.458 to 1.514 V at tt, ss_cold and ff_hot in the
* supply_good bench, schematic), with 82 to 102 mV of hysteresis, and low whenever en is low. A divider scales vdd to x, and two PNP branches from x cross
* where x reaches a bandgap-like level: below it the one-unit branch's node v1 sits above v2 of the
* eight-unit branch, above it v2 is higher. The comparator has a bias of its own from a resistor, because good
* low now turns the core off (pg at vdd): a tail copied from pg would then never see current, and good
* would never rise. en low opens the divider and the bias at the top, so nothing but leakage flows while
* powered down.
XIE enb en vdd vss kr_sg_inv
XSW vde enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm against the divider's megohm

* DIVIDER: 18 units of 51 kOhm above x, about 1.5 uA at 1.8 V. XHY shorts the top two while good is high,
* which lifts x and sets the hysteresis.
XRT1 vde t1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT5 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT6 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT7 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT8 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT9 t8 t9 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT10 t9 t10 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT11 t10 t11 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT12 t11 t12 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT13 t12 t13 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT14 t13 t14 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT15 t14 t15 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT16 t15 t16 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT17 t16 t17 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT18 t17 x vss sky130_fd_pr__res_high_po w=0.35 l=50
XHY t2 goodb vde vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few kOhm across 102 kOhm

* BRANCH A: four units into one PNP
XRA1 x a1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRA2 a1 a2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRA3 a2 a3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRA4 a3 v1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XQ1 vss vss v1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XCV v1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF filters the clock and switching kicks off the comparator's input

* BRANCH B: four units to v2 and three more into eight PNPs, the delta-VBE that makes the crossing
* level nearly flat over temperature
XRB1 x b1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB4 b3 v2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRC1 v2 c1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRC2 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRC3 c2 e2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XQ2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units, the ratio of the core's pair
XQ2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* COMPARATOR BIAS
* (vdd - Vsg) over 2.1 MOhm, about 0.64 uA at 1.8 V and 0.35 uA at 1.2 V, copied at 1:2.5 to the tail
XBP bp bp vde vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ diode, 2.5 times the tail
XBR1 bp br1 vss sky130_fd_pr__res_high_po w=0.35 l=350 $ six sections of 350 kOhm
XBR2 br1 br2 vss sky130_fd_pr__res_high_po w=0.35 l=350
XBR3 br2 br3 vss sky130_fd_pr__res_high_po w=0.35 l=350
XBR4 br3 br4 vss sky130_fd_pr__res_high_po w=0.35 l=350
XBR5 br4 br5 vss sky130_fd_pr__res_high_po w=0.35 l=350
XBR6 br5 vss vss sky130_fd_pr__res_high_po w=0.35 l=350
XBC bp vde sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds the bias against supply steps

* COMPARATOR
* The crossing moves v2 - v1 by only about 47 mV for each volt of vdd (24 mV at 1.8 V), so the threshold
* carries the comparator's offset twentyfold. With the pair at w=4 l=2 and the mirrors at w=1 l=4 the rise
* threshold spread by 113 mV (sigma of 20 mismatch samples at tt), and good never rose at 1.8 V in 2 of the
* refcal bench's 20 samples. Every matched device now has four times the area at the same W/L: 55 mV at tt,
* 42 mV at ss_cold, 84 mV at fs, 125 C, 1.98 V (supply_good bench, 20 samples, schematic). Sixteen times
* gave 27 and 14 mV at tt and ss_cold, but its gates charge so slowly on the tail's 0.26 uA that good rose
* about 14 us later at power-up, and the lock at ss_cold and 0.9 MHz took 105 us (design notes).
XCT s bp vde vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the tail, 0.26 uA at 1.8 V
XCTP s pg vde vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a tenth of a core unit, 0.25 uA more while the core runs, as the first detector had
XCP1 da v1 s s sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair so that it works with its inputs near 0.7 V at 1.25 V supply; 32 um2 for its offset
XCP2 db v2 s s sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XCP1
XCNA da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode loads, 16 um2 each for matching with the mirrors below
XCNB db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XCNA

XCNM pm da vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies side A's current to the PMOS mirror
XCPM pm pm vde vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the PMOS mirror, 16 um2 as the NMOS ones
XCPO out2 pm vde vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ out2 goes high where side A's copy exceeds side B's
XCNO out2 db vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies side B's current, as XCNB
* A small pull-down from the bias and from pg: out2 stays low until side A clearly wins. Below about
* 1.2 V the pair has no headroom, and this pull-down alone takes out2 low. Taken from pg alone, it
* vanished with the core off, and at sf, -25 C good then stayed high down to 1.02 V on a slow ramp; from
* the bias alone, good fell 9.7 us into a dip to 1.0 V at ss_cold, where the loop drives pg low and the
* pg copy is large.
XKP kp bp vde vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.1 uA
XKPP kp pg vde vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.1 uA at the core's current, several times that in a dip
XKN kp kp vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide diode, so XKO copies about one fortieth, about 3 nA
XKO out2 kp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the smallest copy
XLK out2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off; its leakage holds out2 low when no current flows

* good = out2 and en
XNA goodb out2 en vdd vss kr_sg_nand
XIO good goodb vdd vss kr_sg_inv
.ends kr_supply_good

.subckt kr_sg_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip
.ends kr_sg_inv

.subckt kr_sg_nand y a b vdd vss
XN1 y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, each twice the inverter's NMOS
XN2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter's PMOS
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends kr_sg_nand
