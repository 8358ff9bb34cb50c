* klarefcal whole circuit: supply ramp, calibration with the logic in d_cosim, loads at 0.3 V then 1.1 V
.include $ROOT/benches/fixture.spice
* KLU solves the transient (design notes, "The solver and the held-code sweeps")
.option klu

* Gear integration: trapezoidal steps rejected after a logic edge sent d_cosim's Icarus back in time
.control
option method = gear
save time i(vdd) i(vl0) i(vl1) i(vl2) i(vl3) v(done) v(cal) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.pg) v(xdut.ma) v(xdut.mb)
tran 10n 160u 0 50n uic
wrdata refcal_wave i(vdd) i(vl0) i(vl1) i(vl2) i(vl3) v(done) v(cal) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.pg) v(xdut.ma) v(xdut.mb)
.endc
.end
