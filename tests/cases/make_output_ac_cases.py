#!/usr/bin/env python3
"""The files that benches/output_ac.py reads for one load, with known answers (tests/test_output_ac.py).

Laid out as ngspice writes them with wr_singlescale and wr_vecnames, in output_ac/, for the load of 0.3 V.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "output_ac"
IOUT = 10e-6  # A
ROUT = 100e6  # Ohm
CLOAD = 2e-12  # F, at iout0
RLOAD = 1e3  # Ohm, from iout0 to the load source
WHITE = 10e-12  # A per root Hz
CORNER = 1e3  # Hz, where the 1/f power equals the white


def write(name, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[column]) for column in names])
    lines = [" " + "".join(f"{column:<17} " for column in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


HERE.mkdir(exist_ok=True)
write("op_0v3", {"vdd_src": 1.8, "i(vl0)": IOUT, "v(xdut.ma)": 0.4512, "v(xdut.mb)": 0.4513})

# 1 V AC on the load source: i(vl0) = -1 / (RLOAD + Z) and v(iout0) = Z / (RLOAD + Z), Z = ROUT || CLOAD
freq = 1.0
z = 1 / (1 / ROUT + 2j * np.pi * freq * CLOAD)
current, voltage = -1 / (RLOAD + z), z / (RLOAD + z)
write("rout_0v3", {"frequency": freq, "real(i(vl0))": current.real, "imag(i(vl0))": current.imag,
                   "real(v(iout0))": voltage.real, "imag(v(iout0))": voltage.imag})

# 1 V AC on the supply, one point a decade from 10 Hz to 100 MHz: 5e-8 A at 1 kHz (-46.02 dB of IOUT), 5e-6 A at
# 100 kHz (-6.02 dB), 1e-5 A at 1 MHz (0 dB, the worst) and 1e-7 A at 10 MHz (-40 dB)
freqs = 10.0 ** np.arange(1, 9)
psrr = np.full(8, 1e-9 + 0j)
psrr[2] = 3e-8 + 4e-8j
psrr[4] = 3e-6 + 4e-6j
psrr[5] = 6e-6 - 8e-6j
psrr[6] = -1e-7
write("psrr_0v3", {"frequency": freqs, "real(i(vl0))": psrr.real, "imag(i(vl0))": psrr.imag})

# white plus 1/f, 10 points a decade from 10 Hz to 1 MHz; the total is the exact integral
freqs = 10 * 10 ** (np.arange(51) / 10)
write("noise_0v3", {"frequency": freqs, "onoise_spectrum": WHITE * np.sqrt(1 + CORNER / freqs)})
total = WHITE * np.sqrt((freqs[-1] - freqs[0]) + CORNER * np.log(freqs[-1] / freqs[0]))
write("noise_total_0v3", {"onoise_total_q.xdut.xpnp.x8": 1e-14, "onoise_total": total})
