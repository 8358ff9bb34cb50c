* SOURCES
Vsup vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 11u 0 11.005u {vdd})
Rrst rst_src rst_n 1k
* ready rises at 14.2 us, falls for 3 us in the first search (a restart), for 1.9 us in the
* search that follows and for 1 us after done (both ignored)
Vready ready_src 0 pwl(0 0 14.2u 0 14.205u {vdd} 35.2u {vdd} 35.205u 0 38.2u 0 38.205u {vdd}
+ 52.2u {vdd} 52.205u 0 54.1u 0 54.105u {vdd} 98.7u {vdd} 98.705u 0 99.7u 0 99.705u {vdd})
Rready ready_src ready 1k
* Comparator script that gives 101101 from the first pass and 101110 from the fine pass of the
* search after the restart
Vcmp cmp_src 0 pwl(0 0 45u 0 45.2u {vdd} 49u {vdd} 49.2u 0 53u 0 53.2u {vdd} 61u {vdd}
+ 61.2u 0 65u 0 65.2u {vdd} 88u {vdd} 88.2u 0 92u 0 92.2u {vdd})
Rcmp cmp_src cmp 1k

Xlogic vdd 0 clk rst_n cmp ready trim5 trim4 trim3 trim2 trim1 trim0 cal done kr_cal_sar_cosim

* LOADS
Ct5 trim5 0 20f
Ct4 trim4 0 20f
Ct3 trim3 0 20f
Ct2 trim2 0 20f
Ct1 trim1 0 20f
Ct0 trim0 0 20f
Ccal cal 0 50f
Cdone done 0 20f

.csparam half={vdd/2}
.csparam quarter={vdd/4}
.csparam three_quarters={3*vdd/4}

.control
set num_threads=1
save clk ready trim5 trim4 trim3 trim2 trim1 trim0 cal done
tran 10n 110u
* Index i of the linearized vectors is at i times 10 ns.
linearize

let code = 32*(v(trim5) gt half) + 16*(v(trim4) gt half) + 8*(v(trim3) gt half)
+ + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
let cal_high = v(cal) gt half
let done_high = v(done) gt half

* UNKNOWN OUTPUTS
* The output bridge shows an unknown at half the supply. Only points with the clock low count,
* because the outputs move within a few ns of each rising edge.
let mid = (v(trim5) gt quarter) * (v(trim5) lt three_quarters)
let mid = mid + (v(trim4) gt quarter) * (v(trim4) lt three_quarters)
let mid = mid + (v(trim3) gt quarter) * (v(trim3) lt three_quarters)
let mid = mid + (v(trim2) gt quarter) * (v(trim2) lt three_quarters)
let mid = mid + (v(trim1) gt quarter) * (v(trim1) lt three_quarters)
let mid = mid + (v(trim0) gt quarter) * (v(trim0) lt three_quarters)
let mid = mid + (v(cal) gt quarter) * (v(cal) lt three_quarters)
let mid = mid + (v(done) gt quarter) * (v(done) lt three_quarters)
let unknown = (mid gt 0) * (v(clk) lt quarter)
let unknown_outputs = mean(unknown) * length(unknown)

* CODES AND SEQUENCE
* Clock edges are at 0.5 us past each microsecond, and every point below is 0.3 us from one.
* The edge at 14.5 us is the first to see ready, so with W = 2 cal rises at 17.5 us and the first
* search decides at 23.5 us and every 4 us after, clearing each bit while cmp is low. The fall from
* 35.2 us is seen at three edges and restarts the sequence at 39.5 us, with the first search's code
* at 2. Counted again from the edge at 38.5 us, cal is high from 41.5 to 67.5 us and from 80.5 to
* 94.5 us, and done rises at 95.5 us. The first pass decides at 47.5 us and every 4 us after, so the
* code steps from 48 to 40 and 44 across the short fall from 52.2 us.
let failures = (code[1] ne 32) + (code[1700] ne 32) + cal_high[1700] + done_high[1700]
let failures = failures + cal_high[1720] + (cal_high[1780] eq 0) + (code[2320] ne 32)
let failures = failures + (code[3920] ne 2) + (cal_high[3920] eq 0)
let failures = failures + (code[3980] ne 32) + cal_high[3980] + cal_high[4120]
let failures = failures + (cal_high[4180] eq 0) + (code[5020] ne 48)
let failures = failures + (code[5320] ne 40) + (code[5620] ne 44) + (cal_high[5620] eq 0)
let failures = failures + (cal_high[6720] eq 0) + cal_high[6780] + (code[6780] ne 45)
let failures = failures + cal_high[8020] + (cal_high[8080] eq 0) + (code[8080] ne 45)
let failures = failures + (cal_high[9420] eq 0) + cal_high[9480]
let failures = failures + done_high[9520] + (done_high[9580] eq 0) + (code[9580] ne 46)
let failures = failures + (done_high[10020] eq 0) + (code[10020] ne 46)
let failures = failures + (done_high[11000] eq 0) + (code[11000] ne 46) + cal_high[11000]
print failures unknown_outputs
.endc
