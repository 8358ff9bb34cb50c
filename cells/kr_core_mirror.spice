.subckt kr_core_mirror vdd vss pg pcas a b
* M1 into a, four units
XM1a s1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ l=8: gm/I and the lvt threshold spread both lower, so the current spread is 0.55 times that of 10/4
XM1b s1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1c s1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1d s1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* M2 into b, four units
XM2a s2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b s2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2c s2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2d s2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascodes
XMC1a a pcas s1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers, w=20 so 0.15 V of drop suffices at ss_cold
XMC1b a pcas s1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2a b pcas s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2b b pcas s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODE BIAS
* pcas sits a cascode gate drop plus about 0.3 V below vdd, from a diode copy shifted down by RB
XMB1 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, 2.5 uA
XMB2a nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for XMB1's 2.5 uA, two units of XMB4's size so the ratio is exactly 2
XMB2b nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3a pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the cascode's fingers at an eighth of its current density (1.27 against 10 uA in the same width at tt)
XMB3b pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRB1 pd rb1 vss sky130_fd_pr__res_high_po w=0.35 l=37.5 $ twelve straight 37.5 um segments, 0.55 V at 1.25 uA leaves M1 about 0.3 V of drain swing
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRB12 rb11 pcas vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XMB4 pcas nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMB2, 1.25 uA
.ends kr_core_mirror
