* kr_res_array divider ratios and R0
* The array carries no supply. The taps ma and mb see the amplifier's gates, so they are left unloaded.

* DRIVE
* a and b sit near VBE in the core. Each is driven through 30 kOhm, about the core's source resistance there,
* and e2 is held by a source near the Q2 emitter.
Va va 0 0.65
Ra va a 30k
Vb vb 0 0.70
Rb vb b 30k
Ve2 e2 0 0.64
Vss vss 0 0

XDUT a b e2 ma mb vss kr_res_array

.control
op
let ratio_a = v(ma) / v(a)
let ratio_b = v(mb) / v(b)
let r0 = (v(b) - v(e2)) / i(ve2) / 1000
echo "r0_kohm = $&r0"
echo "ratio_ma = $&ratio_a"
echo "ratio_mb = $&ratio_b"
.endc
.end
