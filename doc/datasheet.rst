titrim datasheet
================

Design
------

titrim is the first stage of a 12-bit, 10 MS/s pipelined ADC. It is a 1.5-bit flip-around MDAC with gain 2,
built with sg13_lv devices at 1.2 V on IHP SG13G2. Each side has two 1 pF cap_cmim capacitors, C1 and C2. In
p1 both sample the input, each through its own bootstrapped switch. In p2 one of them is placed across the OTA and the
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
input pair on each side) has its own bootstrapped switch from the input pin (``titrim_bootstrap``, with
``scale`` 1 for C1 or C2 and 0.79 for the detector's 600 fF pair). The detector's scale was centred on its
extracted layout, whose wiring adds about 80 fF to each input plate. Every top plate
is released to vcm by NMOS switches whose gates ``titrim_booster`` lifts to about vcm + vdd during p1, and
the falling edge of that line (``rel``) ends the sample. The OTA is off the summing nodes in p1. It is reset
by shorting its outputs and its first-stage outputs, so nothing but the release switches sets the sampling
instant. The detector swaps the charge by PN at both ends of its integrating capacitors, which turns the
ratio error into a DC and chops the amplifier, its switches and the feedback charge. The integrator is reset
at the start of each guard interval (``win_start``) and the first feedback is forced positive, so the sign of
the interval's input sum is the majority of its N + 1 decisions.

The logic (``titrim_ctrl``) counts those decisions. Windows of 32 and 128 cycles are one guard interval each,
and windows of 1024 and 4096 cycles are cut into intervals of 128 cycles. The signed count of each interval
is added to an accumulator that carries over from window to window. At the end of each window the 7-bit
thermometer trim code moves one step, and the accumulator is cleared, when the sum has reached 1, 1, 2 or 32
for windows of 32, 128, 1024 or 4096 cycles. The code therefore moves at most one step per window. An
interval is left out when fewer than a quarter of its cycles had D ≠ 0 or when any of its cycles was beyond
full scale, so a short overload leaves out only the 128 cycles around it and the trim goes on. PN is
balanced over every 32-cycle block from an interval start, the first block after reset included. Each code
steers one unit of a bridge-coupled array of 127 cap_cmim units per side between C1 and C2, about 50 aF of
effective capacitance, a ratio step of 0.01%. The threshold of 32 at 4096-cycle windows comes from the
model's study of the worst residual over many parts (``doc/model.rst``, "Step threshold").

The trim over hundreds of thousands of conversions is judged by a numpy model of the stage and its loop
(``model/titrim_model.py``), not by transistors. The model follows the logic exactly and takes every
parameter from short block runs at the same corner: capacitor values from the netlist, the OTA's gain and
bandwidth, the comparators' thresholds, the front-end skew and the detector's offsets, leak and feedback
step from its own benches on the extracted layout. ``doc/model.rst`` describes it.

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

All figures come from the sign-off run that ``.ci/run`` made in a fresh clone of commit a58b161. Every
block is simulated from its schematic with estimated wire loads, except the polarity detector, whose
extracted layout (capacitance only) is simulated in its own benches (detector, detector_offset,
frontend_skew), in the whole-circuit benches (whole_run and whole_window) and in the model's block runs.
The start-up bench holds no detector, only capacitors for its loads on the input and the outputs. The model
rows come from the numpy model with each corner's block runs. The table has one line for each row of
``signoff/titrim.toml`` and its locked part, and gives the worst figure over the row's corners, mismatch
samples and cases, where it was taken, and where the figure comes from. ``make results-table`` writes it from the run's folders.
Each missed row stands in ``signoff/pending`` with its cause, and ``doc/design_notes.rst`` tells what was
tried.

main_window is missed with the drawn detector. Its 32-cycle window steps the code from 32 to 33, toward the
match, but from 96 to 97, away from it, because the detector's offset after the PN swap outweighs the ratio
error of one short window.

.. include:: results_table.rst

The drawn detector passes DRC with the kit's KLayout deck (zero errors) and matches its schematic in LVS
(``signoff run signoff/titrim_detector.toml`` in the same CI run). Its area is 28,660 um2, and extraction
adds 1,725 fF of wiring. Its own configuration holds the two detector offset rows, which are missed. They
also count as on the schematic there, because the bench drives the drawn detector through its bootstraps
and release booster, which are not drawn yet.

The whole-circuit residue error takes the input at an aperture delay fitted from the p1e edge, -0.26 to
-0.38 ns over the corners, which is a shift of the sampling clock and not an error. Taken at the p1e edge
itself, the same runs read 2.11 mV at tt, 2.82 mV at ss_1v08_0c, 2.76 mV at ss_1v08_85c and 1.95 mV at
ff_1v32_85c (``benches/residue_error.py`` without ``--fit-delay`` on the sign-off run's data).

Curves
------

``make plots`` draws these from the folders of the same sign-off run, and each title names its bench,
corner and netlist.

.. image:: plots/ota_loop_tt.png

.. image:: plots/settle_tt.png

.. image:: plots/whole_run_tt.png

.. image:: plots/model_agree_tt.png

.. image:: plots/trim_convergence_tt.png

.. image:: plots/titrim_detector_layout.png

Crossings
---------

``make crossings`` ran each block's shortest bench once at four corners beyond the sign-off set: slow and
cold at 1.32 V (ss_1v32_0c), fast and hot at 1.08 V (ff_1v08_85c), slow transistors with best-case
passives (ss_1v08_85c_bcs) and fast transistors with worst-case passives (ff_1v32_0c_wcs).
The frontend_skew line comes from ``make crossings`` on commit 486d43e (extracted detector, its bootstraps at
scale 0.79) and the other lines from the same target on commit c2cc307, which simulates the same netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_1v32_0c
     - ff_1v08_85c
     - ss_1v08_85c_bcs
     - ff_1v32_0c_wcs
   * - ota_ac: gain, phase margin, gain out to 0.3 V
     - 89.5 dB, 93.0 deg, 88.5 dB
     - 81.6 dB, 81.0 deg, **77.0 dB**
     - 84.4 dB, 84.6 deg, 80.5 dB
     - 90.0 dB, 92.4 deg, 89.0 dB
   * - cmfb_ac: phase margin
     - 76.2 deg
     - 72.0 deg
     - 74.8 deg
     - 75.8 deg
   * - det_ota_ac: phase margin
     - 90.6 deg
     - 87.9 deg
     - 91.5 deg
     - 88.6 deg
   * - settle: error, output common mode
     - 0.0012 %, **17.1 mV**
     - 0.0044 %, 5.2 mV
     - 0.00042 %, 2.9 mV
     - 0.00052 %, 4.0 mV
   * - frontend_skew: full scale, worst level
     - 3.0 ps, 3.8 ps
     - 4.6 ps, 5.7 ps
     - 6.1 ps, 6.2 ps
     - 3.4 ps, 2.8 ps
   * - comp_offset: nominal offsets
     - within 0.25 mV
     - within 0.24 mV
     - within 0.73 mV
     - within 0.24 mV
   * - trim_step: step, range
     - 0.0100 %, 0.635 %
     - 0.0100 %, 0.633 %
     - 0.0100 %, 0.633 %
     - 0.0100 %, 0.635 %

Bold figures miss their row. The OTA loses its gain at the top of the swing at fast, hot and 1.08 V, and
the common-mode reference sits 17 mV off at slow, cold and 1.32 V. Both stand in the pending list under
``crossings``. A change of the OTA that mended both at all eight corners moved the skew bench's level case
at ss_1v08_85c and was taken out again (``doc/design_notes.rst``, "OTA changes for the crossings taken out
again"). clk_timing kept its
order of edges at all four crossings, with p2 starting 1.0 to 2.2 ns after p1 falls.

Whole-circuit cases
-------------------

Two more 32-cycle trim windows of the whole circuit run outside CI, each from trim code 32, because each is a
40-cycle run of the whole stage. ``make cases`` runs both at tt_1v20_27c (``cases/titrim_cases.toml``), and
``benches/case_window.py`` reads them. The figures below come from that run on commit 84aba2a, which
simulated the detector's schematic. The cases now use the whole-circuit fixture with the extracted detector,
and ``make cases`` has not been run on it.

.. list-table::
   :header-rows: 1

   * - Case
     - Input
     - Code
     - Over-range cycles
     - Detector input per cycle
   * - Near Nyquist
     - 4.902 MHz full-scale sine
     - 32 to 33, one step toward the match
     - 0
     - at most 7.5 mV against a 42.8 mV feedback step (0.18 of it)
   * - Over range
     - 1.07 MHz sine, 0.68 V peak differential
     - 32 held
     - 10 of 32
     - not read

Near Nyquist the input moves fastest at the sampling instant, so any skew between the detector and C1 and
C2 shows up there first. The detector's per-cycle input stays well below its feedback step, so the count
of its decisions is still the sign of the window's sum. We read each cycle's input from the integrator's
move over that cycle plus the feedback it took, with the step taken as the mean move against the
feedback. Beyond full scale the over-range comparators flag 10 cycles of the window, and the window leaves
the code alone as the logic intends.

CPU cost of CI
--------------

``.ci/run`` prints the CPU time of every bench from a timed pass-through of ngspice and the command benches'
own records. Its last run, in a fresh clone of commit a58b161 with an empty HOME, took 142.4 CPU-minutes in
all (140.3 in the benches) and 1,256 s on 8 cores, against a budget of 200 CPU-minutes. Earlier runs,
with the detector's schematic in the whole-circuit benches, took 176.3 (df49987) to 214 CPU-minutes
(5bc21f9) for nearly the same simulations, so the margin depends on the machine's load. In the last
run the 40 detector runs on the extracted layout took 48 CPU-minutes, whole_window 23 (the longest single
run, about 11.5 minutes), frontend_skew 22, whole_run 13, model_trim 10, comp_offset 7, the logic flow 5,
settle 4, startup 4 and detector_offset 3. The whole-circuit, skew, comparator and
start-up benches run KLU at reltol 1e-3 except where a row needs 1e-4 (the skew bench's level cases), each
checked against its own figures. The detector deck also runs a truncation tolerance of 20, which kept every
count at 21 to 25% less CPU. The same tolerance stopped runs in the comparator and whole-window decks and is
not used there.
