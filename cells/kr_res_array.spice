* Typed out by scripts/gen_res_array.py. Change the script, not this file.
.subckt kr_res_array a b e2 ma mb vss
* Units 2.85 um wide keep the tap ratios matched to about 0.1 % per half.
* The 14.66 um length sets R0 for 10 uA at tt and 27 C,
* and m = R1/R0 = 80/6 = 13.3333 comes from the unit counts.

* R0, 6 units from b to e2
XR0_1 b r0_1 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR0_2 r0_1 r0_2 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR0_3 r0_2 r0_3 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR0_4 r0_3 r0_4 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR0_5 r0_4 r0_5 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR0_6 r0_5 e2 vss sky130_fd_pr__res_high_po w=2.85 l=14.66

* R1a and R1b, 32 and 48 units, a to ma to vss
XR1a_1 a r1a_1 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_4 r1a_3 r1a_4 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_5 r1a_4 r1a_5 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_6 r1a_5 r1a_6 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_7 r1a_6 r1a_7 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_8 r1a_7 r1a_8 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_9 r1a_8 r1a_9 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_10 r1a_9 r1a_10 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_11 r1a_10 r1a_11 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_12 r1a_11 r1a_12 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_13 r1a_12 r1a_13 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_14 r1a_13 r1a_14 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_15 r1a_14 r1a_15 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_16 r1a_15 r1a_16 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_17 r1a_16 r1a_17 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_18 r1a_17 r1a_18 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_19 r1a_18 r1a_19 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_20 r1a_19 r1a_20 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_21 r1a_20 r1a_21 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_22 r1a_21 r1a_22 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_23 r1a_22 r1a_23 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_24 r1a_23 r1a_24 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_25 r1a_24 r1a_25 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_26 r1a_25 r1a_26 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_27 r1a_26 r1a_27 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_28 r1a_27 r1a_28 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_29 r1a_28 r1a_29 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_30 r1a_29 r1a_30 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_31 r1a_30 r1a_31 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1a_32 r1a_31 ma vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_1 ma r1b_1 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_4 r1b_3 r1b_4 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_5 r1b_4 r1b_5 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_6 r1b_5 r1b_6 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_7 r1b_6 r1b_7 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_8 r1b_7 r1b_8 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_9 r1b_8 r1b_9 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_10 r1b_9 r1b_10 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_11 r1b_10 r1b_11 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_12 r1b_11 r1b_12 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_13 r1b_12 r1b_13 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_14 r1b_13 r1b_14 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_15 r1b_14 r1b_15 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_16 r1b_15 r1b_16 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_17 r1b_16 r1b_17 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_18 r1b_17 r1b_18 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_19 r1b_18 r1b_19 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_20 r1b_19 r1b_20 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_21 r1b_20 r1b_21 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_22 r1b_21 r1b_22 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_23 r1b_22 r1b_23 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_24 r1b_23 r1b_24 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_25 r1b_24 r1b_25 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_26 r1b_25 r1b_26 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_27 r1b_26 r1b_27 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_28 r1b_27 r1b_28 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_29 r1b_28 r1b_29 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_30 r1b_29 r1b_30 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_31 r1b_30 r1b_31 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_32 r1b_31 r1b_32 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_33 r1b_32 r1b_33 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_34 r1b_33 r1b_34 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_35 r1b_34 r1b_35 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_36 r1b_35 r1b_36 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_37 r1b_36 r1b_37 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_38 r1b_37 r1b_38 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_39 r1b_38 r1b_39 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_40 r1b_39 r1b_40 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_41 r1b_40 r1b_41 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_42 r1b_41 r1b_42 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_43 r1b_42 r1b_43 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_44 r1b_43 r1b_44 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_45 r1b_44 r1b_45 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_46 r1b_45 r1b_46 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_47 r1b_46 r1b_47 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR1b_48 r1b_47 vss vss sky130_fd_pr__res_high_po w=2.85 l=14.66

* R2a and R2b, 32 and 48 units, b to mb to vss
XR2a_1 b r2a_1 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_2 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_3 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_4 r2a_3 r2a_4 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_5 r2a_4 r2a_5 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_6 r2a_5 r2a_6 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_7 r2a_6 r2a_7 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_8 r2a_7 r2a_8 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_9 r2a_8 r2a_9 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_10 r2a_9 r2a_10 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_11 r2a_10 r2a_11 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_12 r2a_11 r2a_12 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_13 r2a_12 r2a_13 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_14 r2a_13 r2a_14 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_15 r2a_14 r2a_15 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_16 r2a_15 r2a_16 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_17 r2a_16 r2a_17 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_18 r2a_17 r2a_18 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_19 r2a_18 r2a_19 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_20 r2a_19 r2a_20 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_21 r2a_20 r2a_21 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_22 r2a_21 r2a_22 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_23 r2a_22 r2a_23 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_24 r2a_23 r2a_24 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_25 r2a_24 r2a_25 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_26 r2a_25 r2a_26 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_27 r2a_26 r2a_27 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_28 r2a_27 r2a_28 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_29 r2a_28 r2a_29 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_30 r2a_29 r2a_30 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_31 r2a_30 r2a_31 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2a_32 r2a_31 mb vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_1 mb r2b_1 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_2 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_3 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_4 r2b_3 r2b_4 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_5 r2b_4 r2b_5 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_6 r2b_5 r2b_6 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_7 r2b_6 r2b_7 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_8 r2b_7 r2b_8 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_9 r2b_8 r2b_9 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_10 r2b_9 r2b_10 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_11 r2b_10 r2b_11 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_12 r2b_11 r2b_12 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_13 r2b_12 r2b_13 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_14 r2b_13 r2b_14 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_15 r2b_14 r2b_15 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_16 r2b_15 r2b_16 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_17 r2b_16 r2b_17 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_18 r2b_17 r2b_18 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_19 r2b_18 r2b_19 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_20 r2b_19 r2b_20 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_21 r2b_20 r2b_21 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_22 r2b_21 r2b_22 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_23 r2b_22 r2b_23 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_24 r2b_23 r2b_24 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_25 r2b_24 r2b_25 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_26 r2b_25 r2b_26 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_27 r2b_26 r2b_27 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_28 r2b_27 r2b_28 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_29 r2b_28 r2b_29 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_30 r2b_29 r2b_30 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_31 r2b_30 r2b_31 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_32 r2b_31 r2b_32 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_33 r2b_32 r2b_33 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_34 r2b_33 r2b_34 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_35 r2b_34 r2b_35 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_36 r2b_35 r2b_36 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_37 r2b_36 r2b_37 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_38 r2b_37 r2b_38 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_39 r2b_38 r2b_39 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_40 r2b_39 r2b_40 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_41 r2b_40 r2b_41 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_42 r2b_41 r2b_42 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_43 r2b_42 r2b_43 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_44 r2b_43 r2b_44 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_45 r2b_44 r2b_45 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_46 r2b_45 r2b_46 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_47 r2b_46 r2b_47 vss sky130_fd_pr__res_high_po w=2.85 l=14.66
XR2b_48 r2b_47 vss vss sky130_fd_pr__res_high_po w=2.85 l=14.66
.ends kr_res_array
