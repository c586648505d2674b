titrim datasheet
================

Design
------

titrim is the first stage of a 12-bit, 10 MS/s pipelined ADC. It is a 1.5-bit flip-around MDAC with gain 2,
built with sg13_lv devices at 1.2 V on IHP SG13G2. Each side has two 1 pF cap_cmim capacitors, C1 and C2. In
p1 both sample the input through a bootstrapped switch. In p2 one of them is placed across the OTA and the
other takes the DAC level D·Vref, where D comes from two comparators at ±150 mV. With C1/C2 = 1 + δ the
residue is

    Vres = 2·Vin − D·Vref + S·δ·(Vin − D·Vref)

The swap bit S picks which capacitor is in feedback. We set S = PN·D when D is not 0, so the error term
becomes −PN·δ·(Vref − |Vin|), a PN-modulated quantity whose sign is the sign of δ. When D is 0 we hold S at
+1, so that cycle's error is scrambled by PN in the detector instead of adding a sign that follows the input.

The polarity detector samples the input, the residue and D·Vref on its own 300 fF unit capacitors in the
ratio 2 : 1 : 1, so only Vres − 2·Vin + D·Vref reaches its integrator. The subtraction is only as good as the
match between the instants at which the detector and C1 and C2 take the input, so the detector's input
network is a scaled copy of the MDAC's. Each capacitor group (C1 and C2 on each side, and the detector's
input pair on each side) has its own bootstrapped switch from the input pin, scaled to its capacitance
(``titrim_bootstrap`` with ``scale`` 1 for C1 or C2 and 0.66 for the detector's 600 fF pair). Every top plate
is released to vcm by NMOS switches whose gates ``titrim_booster`` lifts to about vcm + vdd during p1, and
the falling edge of that line (``rel``) ends the sample. The OTA is off the summing nodes in p1. It is reset
by shorting its outputs and its first-stage outputs, so nothing but the release switches sets the sampling
instant. The detector swaps the charge by PN at both ends of its integrating capacitors, which turns the
ratio error into a DC and chops the amplifier, its switches and the feedback charge. The integrator is reset
at the start of each window and the first feedback is forced positive, so the sign of the window's input
sum is the majority of its N + 1 decisions.

The logic (``titrim_ctrl``) counts those decisions. It accumulates the signed count over windows and moves
the 7-bit thermometer trim code by one step when the sum reaches 1, 1, 2 or 4 for windows of 32, 128, 1024 or
4096 cycles. A window is skipped when fewer than a quarter of its cycles had D ≠ 0 or when any cycle was
beyond full scale. Each code steers one unit of a bridge-coupled array of 127 cap_cmim units per side between
C1 and C2, about 50 aF of effective capacitance, a ratio step of 0.01%.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - One supply for analog and logic (``avdd`` in the SPICE top level)
   * - vinp, vinn
     - in
     - 0.6 V common mode, 1.2 Vpp differential
     - Stage input
   * - voutp, voutn
     - out
     - 0.6 V common mode, ±0.6 V differential
     - Residue into 0.5 pF per side
   * - vrefp, vrefn, vcm
     - in
     - 0.9, 0.3, 0.6 V
     - From the reference buffer, decoupled outside
   * - ibias
     - in
     - 20 uA into the pin
     - Master bias
   * - clk
     - in
     - 10 MHz CMOS, 50% duty
     - Sampling clock, p1 while high
   * - rst_n
     - in
     - CMOS
     - Resets the logic and sets the trim code to 64
   * - cal_en
     - in
     - CMOS
     - Enables trim updates; low freezes the code
   * - win_sel[1:0]
     - in
     - CMOS
     - Window of 32, 128, 1024 or 4096 cycles
   * - load_en, load_code[6:0]
     - in
     - CMOS
     - Loads a trim code and restarts the window
   * - d_hi, d_lo
     - out
     - CMOS
     - Sub-ADC bits for the back end's digital correction
   * - ovr
     - out
     - CMOS
     - Input beyond ±625 mV in this cycle
   * - trim_code[6:0]
     - out
     - CMOS
     - Present trim code

Timing
------

A cycle is 100 ns. p1 is high while clk is high. At the falling clk edge the sub-ADC comparators latch,
p1e falls 0.2 to 0.45 ns later, and the booster's ``rel`` line follows it down and ends the sample. The
detector and C1 and C2 hold their charge from about 0.34 ns (ff_1v32_85c) to 0.59 ns (ss_1v08_0c) after
the midpoint of the ``rel`` edge. p1 follows 0.6 to 1.2 ns after p1e and opens the bootstrapped switches
and the OTA's reset shorts. p2 rises 1.2 to 2.2 ns after p1 and lasts at least 46.5 ns. The detector decides
when p2 falls, and the logic takes that decision at the next falling clk edge. PN and win_start change just
after the rising clk edge, while the detector's capacitors are off its integrator. The clock figures come
from ``signoff sim`` of the ``clk_timing`` bench on the schematic at the four corners, and the hold delays
from the ``frontend_skew`` bench (``signoff sim``, schematic, full-scale case).

Results
-------

All figures come from the schematic with estimated wire loads, in the sign-off run that ``.ci/run`` made
on commit 51a058b. The typical column is tt_1v20_27c, and the worst column is the worst over the
row's corners, mismatch samples and cases. The stage draws 1.66 mW at typical in the whole-circuit
window run, against its 2.4 mW budget. Each missed row stands in ``signoff/pending`` with its cause, and
``doc/design_notes.rst`` tells what was tried.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Status
   * - Residue settling after a full-scale step
     - at most 0.01 %
     - 0.0045 %
     - 0.069 % (ss_1v08_0c)
     - missed
   * - OTA DC gain
     - at least 80 dB
     - 85.3 dB
     - 80.9 dB (ss_1v08_85c)
     - met
   * - OTA phase margin, amplify-phase loop
     - at least 60 deg
     - 87.9 deg
     - 73.7 deg (ff_1v32_85c)
     - met
   * - OTA gain out to 0.3 V per side (project row)
     - at least 80 dB
     - 83.6 dB
     - 73.6 dB (ss_1v08_85c)
     - missed
   * - OTA common-mode loop phase margin
     - at least 45 deg
     - 57.9 deg
     - 45.5 deg (ff_1v32_85c)
     - met
   * - Offset sigma, +150 mV and -150 mV comparators
     - at most 15 mV
     - 4.54 and 5.38 mV
     - 30 samples at tt
     - met
   * - Offset sigma, over-range comparators (project rows)
     - at most 6 mV
     - 3.96 and 3.44 mV
     - 30 samples at tt
     - met
   * - Detector sign, 16 steps in 128 cycles, 10 mV offset
     - 1
     - 1 in 7 of 8 runs
     - 0 in 6 of 32 runs
     - missed
   * - Detector integrator loop phase margin
     - at least 60 deg
     - 97.6 deg
     - 75.9 deg (ss_1v08_0c)
     - met
   * - Input-referred noise at 85 C (.noise estimate)
     - at most 100 uV
     - 134 uV
     - 141 uV (ff_1v32_85c)
     - missed
   * - Power
     - at most 2.4 mW
     - 1.66 mW
     - tt only
     - met
   * - One 32-cycle trim window steps toward the match
     - 1
     - 1 from 96, 0 from 32
     - tt only
     - missed
   * - Whole-circuit residue error, full-scale input
     - at most 1.2 mV
     - 0.31 mV
     - 2.00 mV (ss_1v08_0c)
     - missed
   * - Logic bench failures, unknown outputs after reset
     - 0
     - 0, 0
     - Icarus
     - met
   * - Logic routing violations, worst slack with 5% derate
     - 0, at least 0 ns
     - 0, 0.043 ns
     - fast corner hold
     - met
   * - Residual ratio error after trim, model agreement
     - 0.02 %, 10 %
     - not measured
     - 
     - model not built
