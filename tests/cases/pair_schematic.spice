.subckt kr_amp vdd vss inp inn out ibias dacp dacn cal
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail
XM1 dacp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair
XM2 dacn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3 dacn dacn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4 dacp dacn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6 out dacp vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
XIC calb cal vdd vss kr_amp_inv
XSR restore cal dacp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCC out dacp sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends kr_amp

.subckt kr_amp_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kr_amp_inv
