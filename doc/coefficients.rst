Temperature coefficients and the choice of m
============================================

The core current is the sum of a VBE term and a delta-VBE term::

   I = VBE1 / R1 + VT ln(8) / R0

The ratio m = R1/R0 sets how the two temperature slopes cancel. We take m from section 2,
equation 5 of "New Approach to CMOS Current Reference with Very Low Temperature
Coefficient" (Chen and Shi), which includes the first-order coefficient of the resistor
as well as those of VT and VBE:

* alpha is 1/T0, the coefficient of VT.
* beta is the fall of VBE1 per kelvin, over VBE1 at T0.
* gamma is the rise of the resistor per kelvin, over its value at T0.

Because every resistor is made of the same unit, m is a ratio of unit counts and does not
move with the resistor corner.

Resistor array
--------------

R0, R1 and R2 are strings of one res_high_po unit, 2.85 um wide and 14.66 um long.
The width holds each tap ratio to about 0.1 % per half. The length sets the forced-core
current to 10 uA at tt and 27 C.

========  =======  ===============  =================
Resistor  Units    Nodes            Value at tt, 27 C
========  =======  ===============  =================
R0        6        b to e2          10.88 kOhm
R1a, R1b  32 + 48  a to ma to vss   145.0 kOhm
R2a, R2b  32 + 48  b to mb to vss   145.0 kOhm
========  =======  ===============  =================

This gives m = 80/6 = 13.333, with the taps ma and mb at 0.6 of V(a) and V(b). The netlist
cells/kr_res_array.spice is typed out by scripts/gen_res_array.py, and a test checks that the two
agree. Every unit is its own instance with its body on vss.

The head of a res_high_po unit has no temperature coefficient in the model, so gamma must
be taken on the drawn unit. The head is about 115 Ohm of the 1813 Ohm unit, and it lowers
gamma at 27 C from about 507 ppm/K for the body alone to 475 ppm/K. Since gamma changes m,
the unit length and the counts were settled together. Six units is the smallest R0 for
which an even R1 count lands within 0.5 % of the equation 5 value. With four, five, seven
or eight units the nearest even count misses by more than 0.5 %.

Coefficients and forced-core results
------------------------------------

The coeff testbench measures VBE(T) of one pnp_05v5 unit and R(T) of the drawn unit from
-25 to 125 C. The unit is biased at VT ln(8)/R0, which is the current that Q1 carries in the
core. The slopes are taken at 0, 27 and 50 C from a local quadratic fit over 10 C either
side, and from a straight line over the whole range, referred to 50 C. Each m is realised
with six R0 units and the nearest even R1 count, and the forced core (the pnp array and the
resistors, with a and b held at one voltage where the two currents are equal) is swept from
-25 to 125 C.

The figures below come from the schematic forced core, running coeff at tt.

===============================  ========  ========  ======  ==========  ============
Slopes taken at                  beta      gamma     m       R1 units    Box TC
                                 (1/K)     (1/K)                         (ppm/C)
===============================  ========  ========  ======  ==========  ============
0 C                              2.165e-3  4.185e-4  12.484  74          137.2
27 C                             2.357e-3  4.752e-4  13.304  80          64.2
50 C                             2.541e-3  5.219e-4  14.023  84          84.5
Line over -25 to 125 C           2.543e-3  5.207e-4  13.994  84          84.5
Box-TC optimum                                       13.490  (exact m)   55.6
===============================  ========  ========  ======  ==========  ============

Equation 5 with the slopes at 27 C lands nearest the optimum, so the design uses
m = 13.304, realised as 80/6 = 13.333 (+0.22 %). The optimum is found by sweeping m on the
simulated core. The node voltage and the PTAT part of the current do not depend on R1, so
one simulated core gives I(T) for every m, and the bench checks this against each core that
it simulates.

The optimum corresponds to equation 5 with slopes taken at about 33 C. What remains at the
optimum (55.6 ppm/C) is the curvature of VBE and the tc2 of the resistor body, which a
first-order choice of m cannot cancel. Near the design point the box TC moves about
7 ppm/C for each 1 % of error in m.

Corners
-------

The same bench runs at ss_cold and ff_hot. The process and resistor corner apply, and the
sweep always covers -25 to 125 C.

=========  ================  =========  ==============  ============  ========  =======
Corner     m, 27 C slopes    Optimum m  Design box TC   Optimum TC    I, 27 C   R0
                                        (ppm/C)         (ppm/C)       (uA)      (kOhm)
=========  ================  =========  ==============  ============  ========  =======
tt         13.304            13.490     64.2            55.6          9.996     10.88
ss_cold    13.304            13.521     66.2            55.9          8.825     12.33
ff_hot     13.296            13.442     61.0            55.2          11.661    9.32
=========  ================  =========  ==============  ============  ========  =======

The chosen m moves by less than 0.1 % across the corners, so one set of counts serves all
three. The current follows the resistor corner, as the specification's band for the
corners allows.

Limits of these figures
-----------------------

* The forced core has no mirror, amplifier offset, trim drift or layout parasitics. The
  tc testbench on the whole circuit is the figure that the rows judge.
* At the design m the forced core alone is at 64.2 ppm/C at tt, above the specification's
  stretch bar of 60 ppm/C. That row will be missed unless m moves towards the optimum, which
  the equation 5 choice does not do.
* The characterisation bias is 0.4 mV of VBE away from the core's own operating point at
  27 C, because the pnp is not ideal. The effect on beta is about 0.1 %.

Measurements
------------

scripts/measure.py holds the measurements that the tc and line testbenches use:

* The box-method temperature coefficient is (max - min) / (mean * (Tmax - Tmin)), in
  ppm/C, over every point of the sweep. A current of either sign is accepted, and the mean
  is taken as a magnitude.
* Line regulation is (I(vmax) - I(vmin)) / (I(vnom) * (vmax - vmin)) * 100, in %/V, with
  vnom the nominal supply of 1.8 V, interpolated when it is not a sweep point.
* Over several branches the worst value is returned. For line regulation this is the
  largest magnitude, because the row bounds the size of the change.
* The ngspice wrdata reader raises an error on a missing or empty file, a field that is
  not a number and a row of the wrong length.
