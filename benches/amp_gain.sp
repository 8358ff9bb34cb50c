* kr_amp low-frequency open-loop gain, inputs at 0.45 V and out resting on the fixture's pg
.include $ROOT/benches/amp_load.spice
.param icore=10u vcm=0.45
Vdd vdd 0 {vdd}

* BIAS FIXTURE
Ibias fix 0 {icore}
XFIX fix vdd kr_bench_core_diode

* INPUTS
* Vp carries the test signal. A servo sets inn to vcm plus the departure of out from the fixture's pg,
* so out rests where the core holds it. Its sense passes through 1e12 H into 1 F, which leaves the loop
* open above a few uHz and puts no load on out.
Vp inp 0 dc {vcm} ac 1
Vcm cm 0 {vcm}
Lsv out sense 1e12
Csv sense 0 1
Esv inn cm sense fix 1

* LOGIC LEVELS
* Normal mode
Vlo lo 0 0
Rcal lo cal 1k

* DEVICE UNDER TEST
* dacp and dacn are the amplifier's own, with no DAC on them
XAMP vdd 0 inp inn out fix dacp dacn cal kr_amp
XLOAD out vdd kr_bench_pg_load

.control
op
let offset = (v(inp) - v(inn)) * 1e3
let head = v(vdd) - v(out)
echo offset_mv = $&offset
echo out_below_vdd_v = $&head
ac dec 5 0.01 1
let adb = db(v(out) / (v(inp) - v(inn)))
meas ac gain_db find adb at=0.01
.endc
.end
