.subckt klarefcal vdd vss iout0 iout1 iout2 iout3 trim5 trim4 trim3 trim2 trim1 trim0 cal clk cmp done en ready
XCORE_M vdd vss pg pcas a b kr_core_mirror
XPNP a e2 vss kr_pnp_array
XRES a b e2 ma mb vss kr_res_array
XAMP vdd vss inp inn amp_out pg dacp dacn cal_a kr_amp
XDAC vdd vss dacp dacn pg cal_a trim5 trim4 trim3 trim2 trim1 trim0 kr_trim_dac
XSU vdd vss pg pcas en good clk_ok ready up kr_startup
XSG vdd vss pg en good kr_supply_good
XFLT vdd vss pg pcas done g0 g1 g2 g3 kr_branch_filter
XOUT vdd g0 g1 g2 g3 pcas iout0 iout1 iout2 iout3 kr_out_mirror
XCAL vdd vss pg amp_out ma mb inp inn cal clk cmp cal_a clk_ok up kr_cal_switch
XWIRE vdd vss pg pcas a b ma mb inp inn amp_out g0 g1 g2 g3 iout0 iout1 iout2 iout3 kr_wire_load
.ends klarefcal
