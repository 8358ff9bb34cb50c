* kr_pnp_array VBE of Q1 and delta-VBE of Q2 against Q1 at equal emitter currents
Vdd vdd 0 {vdd}

* MIRROR OUTPUTS
* 1.25 uA into each emitter from vdd, with 20 MOhm standing for the mirror's output resistance
Ie1 vdd e1 1.25u
Ro1 vdd e1 20Meg
Ie2 vdd e2 1.25u
Ro2 vdd e2 20Meg

XDUT e1 e2 0 kr_pnp_array

* VT ln 8 at the corner's temperature
Bideal ideal 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)

.control
op
let vbe = v(e1) * 1000
let dvbe = (v(e1) - v(e2)) * 1000
let ideal = v(ideal) * 1000
let ratio = 100 * dvbe / ideal
echo "vbe_mv = $&vbe"
echo "delta_vbe_mv = $&dvbe"
echo "vt_ln8_mv = $&ideal"
echo "delta_vbe_pct_of_ideal = $&ratio"
.endc
.end
