.subckt kr_cal_sar_cosim vdd vss clk rst_n cmp ready trim5 trim4 trim3 trim2 trim1 trim0 cal done
+ supply={vdd}
* The vdd node is not used inside. Thresholds and output levels follow the supply parameter,
* which defaults to the deck's vdd, so the outputs are at full level while a bench ramps vdd.

* INPUT BRIDGES
Ain [%vd(ready vss) %vd(cmp vss) %vd(rst_n vss) %vd(clk vss)] [ready_d cmp_d rst_n_d clk_d] kr_cal_in
.model kr_cal_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1n fall_delay=1n

* LOGIC
* Icarus runs the image that make logic compiles.
Alogic [ready_d cmp_d rst_n_d clk_d] [done_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ kr_cal_logic
.model kr_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kr_cal_sar_cosim.vvp"]

* OUTPUT BRIDGES
* An unknown output shows at half the supply.
Aout [done_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(done vss) %vd(cal vss) %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss)
+ %vd(trim1 vss) %vd(trim0 vss)] kr_cal_out
.model kr_cal_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise=3n t_fall=3n

.ends kr_cal_sar_cosim
