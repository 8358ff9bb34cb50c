* kr_amp, extracted by Magic
.subckt kr_amp vdd vss inp inn out ibias dacp dacn cal
X0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=8
X1 vdd inp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X2 dacp inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X3 tail inn dacn tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X4 tail inp dacp tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X5 dacn inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X6 dacp inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X7 tail inn dacn tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X8 tail inp dacp tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X9 dacn inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X10 dacn dacn vss vss sky130_fd_pr__nfet_01v8_lvt ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=8
X11 vss dacn dacp vss sky130_fd_pr__nfet_01v8_lvt ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=8
X12 out dacp vss vss sky130_fd_pr__nfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=1
X13 calb cal vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X14 calb cal vdd vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X15 dacp cal restore vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X16 out dacp sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Cw0 dacp inp 2.31e-15
Cw1 inp vss 8.72e-15
Cw2 dacp vss 1.94e-14
Cw3 tail vdd 6.05e-15
.ends kr_amp
