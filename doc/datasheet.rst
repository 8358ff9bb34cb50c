klarefcal datasheet
===================

klarefcal is a 10 uA temperature-compensated current reference for SKY130 with 1.8 V devices. It sources
four cascoded 10 uA branches into blocks that sit far away on the chip, and trims its own error-amplifier
offset at every power-up. The core adds a VBE/R1 current to a delta-VBE/R0 current, with m = R1/R0 = 80/6
chosen from the first-order coefficients of VT, VBE and the resistor (see the coefficient notes). The amplifier
reads the core at divider taps of 0.6 VBE.

The figures come from two runs at the corners tt (27 C, 1.8 V), ss_cold (ss, -25 C, 1.62 V, high
resistors and capacitors) and ff_hot (ff, 125 C, 1.98 V, low resistors and capacitors):

* Schematic: ``signoff sim signoff/klarefcal.toml refcal tc line loop startup startup_ramp --schematic
  --samples 0`` at the three corners, every block from its schematic with estimated wire loads and no
  mismatch.
* Extracted: ``signoff run signoff/klarefcal.toml``, with kr_pnp_array, kr_res_array, kr_core_mirror,
  kr_trim_dac and kr_amp from their drawn layouts with capacitance. kr_startup, kr_out_mirror and
  kr_cal_switch stay schematic, and the routes between blocks are estimated, because the top level is
  not drawn yet. The mismatch rows were run on this netlist only.

The curves are drawn by ``make datasheet-plots`` (scripts/datasheet_plots.py) from the extracted run.

Pins
----

===========  =========  =======================================================================
Pin          Direction  Function
===========  =========  =======================================================================
vdd          supply     1.62 to 1.98 V
vss          supply     ground
iout0..3     output     10 uA each, sourced into 0.3 to 1.1 V
trim5..0     input      offset-trim code from the calibration logic, vdd levels
cal          input      high while the amplifier is opened for a decision
clk          input      1 MHz calibration clock, also the flip-flop ahead of cmp
cmp          output     sign of the amplifier output at the held pg, full swing
===========  =========  =======================================================================

The calibration logic kr_cal_sar (logic/kr_cal_sar.sv) takes clk, rst_n and cmp and drives trim, cal and done.

Operation
---------

The core starts on the supply ramp through its start-up device, which releases at 6.7 uA at tt (67 % of
that corner's output), 6.6 uA at ss_cold (75 %) and 6.2 uA at ff_hot (54 %), and returns about 20 % lower
(schematic, ``make startup-release``). Start-up holds at ramps of 1 us, 10 us and 1 ms and at every trim
code that the logic can present during the ramp. After reset is
released the logic waits 16 clocks, opens the amplifier with cal, and searches the six trim bits at four
clocks a bit. It then closes the loop for 12 clocks, so that the core re-locks at the
new code, and repeats the decision over a window of eight codes around the first result. done rises
81 clocks after reset, and the code is held until the next reset.

Characteristics
---------------

signoff prints every transistor row of the extracted run as met "on the schematic", because kr_startup,
kr_out_mirror and kr_cal_switch are not drawn. The five blocks of the core are simulated from their
extraction in that run.

=================================================  =================  ===============  ===============  ========
Parameter                                          Limit              Schematic        Extracted        Corners
=================================================  =================  ===============  ===============  ========
Output current, each branch, 0.3 V and 1.1 V       9.5 to 10.5 uA     9.977 to 9.988   9.978 to 9.989   tt
Output current, each branch                        7.5 to 12.5 uA     8.740 to 11.58   8.782 to 11.51   all
Output-current sigma over mean, 20 samples         at most 1.7 %      not run          0.71 %           tt
Supply current, less the 40 uA delivered           at most 70 uA      38.7 uA          38.7 uA          tt
Supply ramp start to lock and 1 % settling         at most 100 us     80.5 us          80.5 us          all
Box temperature coefficient, -25 to 125 C          at most 150 ppm/C  55.0 to 57.5     55.0 to 57.4     all
Box temperature coefficient at typical (stretch)   at most 60 ppm/C   55.0             55.0             tt
Line regulation, 1.62 to 1.98 V                    at most 0.5 %/V    0.008 to 0.021   0.009 to 0.022   all
Residual input offset, 20 samples                  at most 0.5 mV     not run          0.34 mV worst    all
Uncalibrated input offset, sigma of 20 samples     reported           not run          0.92 to 0.93 mV  all
Phase margin of the amplifier loop                 at least 50 deg    80.7 to 87.9     81.3 to 87.1     all
Start-up, 10 us ramp, codes 000000, 100000, 111111 at most 100 us     11.0 to 13.6 us  12.3 to 14.0 us  all
Start-up after ramps of 1 us and 1 ms              at most 100 us     0 to 46.5 us     0 to 40.8 us     all
TC with +-8.5 mV planted at the input pair         at most 150 ppm/C  not run          67.1 to 105.7    all
=================================================  =================  ===============  ===============  ========

The temperature coefficient is the box method, (max - min) / (mean x 150 C), with the code held from a
27 C calibration, so it includes the drift of the trim step. Start-up after a fast or slow ramp is
counted from the ramp's end and clipped at zero. The calibration logic has no failures and no unknown
output after reset in its Icarus testbench, and the routed logic has 792 ns of setup slack, 0.15 ns of
hold slack and no routing violation at the stock flow's slow and fast corners with a 5 % derate.

Fifteen crossings of the ranges beyond the three corners (the skewed processes at both temperature and
supply ends, and slow-cold and fast-hot at 1.62 V against each resistor corner) were run once with the
core drawn: every one meets the limits above on the main function, line regulation, phase margin and
start-up (see the notes on recorded runs). Five of them are kept in signoff/klarefcal_crossings.toml.

Curves
------

.. image:: img/iout_vs_temperature.png

Branch 0 against temperature at each corner, code held from a 27 C calibration (tc bench).

.. image:: img/iout_vs_supply.png

Branch 0 against supply at each corner's temperature, code held (line bench).

.. image:: img/power_up.png

Branch 0 and the trim code through the 10 us supply ramp, the two searches and the load step from 0.3 V to
1.1 V at 120 us (refcal bench).

Layout
------

Each drawn block is built by ``make layout`` (layout/draw_core.py) and has its own configuration in
signoff/, which requires zero Magic and KLayout DRC errors and an LVS match and holds one row on the block
alone. The pictures are drawn from the GDS by scripts/layout_png.py.

==============  ==============  ==========  ======================================================
Block           Size (um)       Area (um2)  Arrangement
==============  ==============  ==========  ======================================================
kr_pnp_array    20.1 x 23.1     464         3 x 3, Q1 in the centre, the eight Q2 units around it
kr_res_array    86.8 x 168.6    14634       8 rows of 23 units, R1 and R2 interleaved, R0 in the
                                            centre slots, dummies at the row ends
kr_core_mirror  74.1 x 57.5     4257        M1 and M2 in two rows of ABBA and BAAB with dummies,
                                            cascodes and bias above
kr_trim_dac     94.7 x 103.5    9792        unit array with the binary groups centred on the array,
                                            dummy rows and columns around it
kr_amp          115.6 x 135.0   15603       input pair and load pair each in two rows of ABBA and
                                            BAAB, Cc and the hold capacitor in one column
==============  ==============  ==========  ======================================================

.. image:: img/kr_pnp_array.png
   :width: 30 %
.. image:: img/kr_core_mirror.png
   :width: 30 %
.. image:: img/kr_trim_dac.png
   :width: 30 %
.. image:: img/kr_res_array.png
   :width: 30 %
.. image:: img/kr_amp.png
   :width: 30 %

Not yet characterised
---------------------

- The Verilog-A model and its agreement with the extracted transistors.
- The top level, kr_startup, kr_out_mirror and kr_cal_switch as drawn layout.
- Output resistance over 0.3 to 1.1 V and supply rejection at 1 kHz and 1 MHz, which have no bench yet.
- Noise. ngspice has no periodic noise analysis, and no .noise run has been made.
