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
ratio 2 : 1 : 1, so only Vres − 2·Vin + D·Vref reaches its integrator. Its input capacitors share the MDAC's
sampled node and the p1e edge that ends the sample. It swaps the charge by PN at both ends of its
integrating capacitors, which turns the ratio error into a DC and chops the amplifier, its switches and the
feedback charge. The integrator is reset at the start of each window and the first feedback is forced
positive, so the sign of the window's input sum is the majority of its N + 1 decisions.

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
p1e falls 0.2 to 0.45 ns later and ends the sample, and p1 follows 0.6 to 1.2 ns after p1e. p2 rises 1.2 to
2.2 ns after p1 and lasts at least 46.5 ns. The detector decides when p2 falls, and the logic takes that
decision at the next falling clk edge. PN and win_start change just after the rising clk edge, while the
detector's capacitors are off its integrator. These figures come from the ``clk_timing`` bench on the
schematic at the four corners.

Results
-------

RESULTS_TABLE
