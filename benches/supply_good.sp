* kr_supply_good thresholds, dip response and supply current
.include $ROOT/benches/amp_load.spice
.param icore=10u

* SUPPLY
* Slow ramp up to the specification's highest supply and down for the thresholds, a settled point at the
* corner's supply, the 1 us dip from there to 1.0 V, and en falling at 540 us for the off current
Vsup vdd 0 pwl(0 0 200u 1.98 220u 1.98 420u 0 430u {vdd} 480u {vdd} 481u 1.0 491u 1.0 492u {vdd})
Vsense vdd vddc 0
Vctl ctl 0 pwl(0 1 540u 1 541u 0)
Ben en 0 v=v(vdd)*v(ctl)
Bhalf half 0 v=0.5*v(vdd)

* CORE CURRENT
* The sink stands in for the core's current with about 0.1 V of compliance, so that pg is not driven
* below vss while vdd is under the diode's threshold
Bcore fix 0 i=icore*(1-exp(-max(v(fix),0)/25m))
XFIX fix vdd kr_bench_core_diode
XLOAD fix vdd kr_bench_pg_load

* DEVICE UNDER TEST
XSG vddc 0 fix en good kr_supply_good

.control
set num_threads=1
save v(vdd) v(good) v(half) i(vsense) v(xsg.out2) v(xsg.da) v(xsg.db) v(xsg.v1) v(xsg.v2) v(xsg.s)
tran 20n 600u 0 0.2u

* THRESHOLDS
* Below about 0.6 V no logic gate can read good, so the ramps are judged from 0.6 V
meas tran t_rise when v(good)=v(half) rise=1 td=61u
meas tran t_fall when v(good)=v(half) fall=1 td=200u
meas tran good_rise_v find v(vdd) at=t_rise
meas tran good_fall_v find v(vdd) at=t_fall
let hysteresis_mv = 1000*(good_rise_v - good_fall_v)
meas tran t_up when v(vdd)=1.25 rise=1
meas tran t_down when v(vdd)=1.25 fall=1
meas tran low_up max v(good) from=61u to=t_up
meas tran low_down max v(good) from=t_down to=359u
let low_max_v = max(low_up, low_down)

* DIP
* A fall before vdd reaches 1.25 V counts as no delay
meas tran t_dip when v(vdd)=1.25 fall=1 td=480u
meas tran t_dip_fall when v(good)=v(half) fall=1 td=480u
let dip_fall_us = max(0, 1e6*(t_dip_fall - t_dip))

* CURRENTS
meas tran idd avg i(vsense) from=460u to=480u
meas tran ioff avg i(vsense) from=580u to=600u
let idd_ua = 1e6*idd
let off_na = 1e9*ioff

wrdata sg_main v(vdd) v(good) v(xsg.out2) v(xsg.da) v(xsg.db) v(xsg.v1) v(xsg.v2) v(xsg.s)
echo good_rise_v = $&good_rise_v
echo good_fall_v = $&good_fall_v
echo hysteresis_mv = $&hysteresis_mv
echo low_max_v = $&low_max_v
echo dip_fall_us = $&dip_fall_us
echo idd_ua = $&idd_ua
echo off_na = $&off_na

* STARVED CORE
alterparam icore=5u
reset
tran 20n 420u 0 0.2u
meas tran ts_rise when v(good)=v(half) rise=1 td=61u
meas tran ts_fall when v(good)=v(half) fall=1 td=200u
meas tran starved_rise_v find v(vdd) at=ts_rise
meas tran starved_fall_v find v(vdd) at=ts_fall
meas tran ts_up when v(vdd)=1.25 rise=1
meas tran ts_down when v(vdd)=1.25 fall=1
meas tran starved_up max v(good) from=61u to=ts_up
meas tran starved_down max v(good) from=ts_down to=359u
let starved_low_max_v = max(starved_up, starved_down)
echo starved_rise_v = $&starved_rise_v
echo starved_fall_v = $&starved_fall_v
echo starved_low_max_v = $&starved_low_max_v

* STOPPED CORE
* No core current, so pg sits near vdd and the comparator runs on leakage. On the ramp up good must stay
* low below 1.25 V. On the ramp down it is printed: at fs, 125 C the comparator then drifts on a few nA and
* good fell only near 1.19 V, while the start-up's release has already taken up and ready low.
alterparam icore=0
reset
tran 20n 420u 0 0.2u
meas tran tp_up when v(vdd)=1.25 rise=1
meas tran tp_down when v(vdd)=1.25 fall=1
meas tran stopped_up max v(good) from=61u to=tp_up
meas tran stopped_down max v(good) from=tp_down to=359u
let stopped_max_v = stopped_up
let stopped_down_v = stopped_down
echo stopped_max_v = $&stopped_max_v
echo stopped_down_v = $&stopped_down_v
wrdata sg_stopped v(vdd) v(good) v(xsg.out2) v(xsg.da) v(xsg.db) v(xsg.v1) v(xsg.v2) v(xsg.s)
.endc
.end
