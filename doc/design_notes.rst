Design notes
============

Each entry is a failure met while building titrim, with its cause and the fix. Every figure here comes from
the schematic with estimated wire loads, either from ``signoff sim`` of the bench that the entry names or
from the sign-off run of ``.ci/run`` on commit 51a058b, unless the entry says that it comes from the
extracted detector.

Trim logic read the wrong cycle's decisions
-------------------------------------------

The first version of ``titrim_ctrl`` counted each decision one cycle late, so a window's count mixed the
last decision of the previous window into the first slot. The cause was a pipeline index that assumed the
cycle counter had already advanced when the sub-ADC bits were taken. An Icarus run with the whole-circuit
schedule (load held until 560 ns, 32-cycle window) showed the update one cycle off the expected edge. The
sub-ADC bits are now tagged with the current counter value and the detector decisions with the counter
value one edge older.

Thermometer lines garbled in co-simulation
------------------------------------------

With the 127 thermometer lines as one port, ngspice's ``d_cosim`` bridge to Icarus hung or returned wrong
bits. Single ports of up to 32 bits and multiples of 32 ran, while 33, 40, 48 and 127 bits hung, and ports
wider than 32 bits came back with only one word right. The co-simulation shell ``benches/titrim_ctrl_cosim.sv``
now hands the lines out as four 32-bit words, and the product RTL keeps its single 127-bit port.

Supply node renamed in long instance lines
------------------------------------------

In the first whole-circuit run every standard cell inside ``titrim`` sat at about 0.2 V with a full supply.
ngspice rewrote the node ``vdd`` into a new floating node ``{vdd}`` because the configuration defines a
``.param vdd`` and the instance line of the stage (and of each trim array) carries more than about 100 nodes.
Short instance lines are not affected. ``titrim`` therefore names its supply port ``avdd``, and the
whole-circuit fixture names its supply and reference nodes ``supply``, ``ref_p``, ``ref_n`` and ``common``.

OTA common-mode feedback had the wrong sign
-------------------------------------------

The switched-capacitor CMFB cannot invert, and both OTA stages invert, so a CMFB that drives a first-stage
current source directly closes a positive common-mode loop. The CMFB output now drives an NMOS into a PMOS
mirror that adds current to the folding nodes, which gives the loop its negative sign.

Common-mode loop read through a hidden inner loop
-------------------------------------------------

Breaking the common-mode loop at the CMFB output showed a flat 26 dB at 180 degrees. An inner positive
common-mode path through C1, the input pair and the tail's output conductance was left closed. The
``cmfb_ac`` bench now breaks the common-mode loop at the OTA outputs (Middlebrook's method), so both paths
are inside the loop it measures.

AC benches latched at their operating point
-------------------------------------------

With a unity DC path from output to summing node the operating point settled with the input pair off, and
resistors above about 1 Tohm lost to gmin. The AC benches now hold the summing-node common mode at vcm
through 100 Mohm from sources that follow only the output difference, with nodesets at vcm.

OTA mirrors drifted over corners
--------------------------------

Unequal mirror lengths and drain voltages that followed vdd left the output common mode 30 mV off at the
corners. All NMOS mirrors are now 2 um long and the PMOS ones 1 um, and the common-mode control device and
the PMOS reference have cascodes. The output common mode stays within 2.5 mV.

Cascodes in triode at the fast hot corner
-----------------------------------------

At ff_1v32_85c the first-stage output fell to 0.37 V while the diode-made cascode bias rose, and the NMOS
cascode left saturation. A replica with a triode device now holds the sink drain near 0.15 to 0.2 V. The
input cascode bias stack sits on the tail node, which keeps the input pair's drain-source voltage at 0.28
to 0.31 V at every corner.

Residue started from the previous cycle
---------------------------------------

With the OTA outputs floating in p1 each amplify phase started from the last residue, a 1.4% settling
error. Shorting the outputs in p1 pushed the first stage to the rails through the Miller capacitors. The
OTA now sits in unity feedback to its own summing nodes during p1e, through wide T-switches whose middle
node goes to vcm when open, so the reset switch does not leak residue into p2. At ss_1v08_0c the switches
near 0.6 V get only 0.48 V of gate drive, so they are 24 and 48 um wide.

Comparator hysteresis
---------------------

With SR-latch NAND gates loading the StrongARM outputs directly, the load depended on the last decision,
and a 1 mV input of alternating sign never flipped the output. Equal inverters now buffer both outputs
into a NOR latch.

Kickback moved the sub-ADC thresholds
-------------------------------------

The StrongARM input pair draws about 20 fC at the latch edge, and that charge settled through unequal
source impedances on the sampling capacitors. The thresholds moved by -20 to +36 mV for the 150 mV
comparators and about 65 mV for the over-range ones. A small static preamplifier between the sampling
capacitors and a smaller StrongARM now isolates them, and the nominal offsets are at most 0.73 mV.

Sub-ADC remembered the previous sample
--------------------------------------

At ss_1v08_85c minimum-size reset switches passed vcm only weakly at 1.08 V, so the previous sample moved
the threshold by about 4 mV. The vcm reset switches are now 1 um NMOS and 2 um PMOS.

Clock gap too long at the slow hot corner
-----------------------------------------

The gap from p2 to p1 reached 2.55 ns at ss_1v08_85c, so the third delay cell of that gap is now the
shorter dlygate4sd1.

Detector integrator OTA gain stuck near 50 dB
---------------------------------------------

The sg13_lv NMOS has an Early voltage of only 2 to 4 V at 0.25 V of drain voltage, even at 2 um length.
Regulated NMOS cascodes raised the detector OTA's gain to 65 to 78 dB.

Detector lost charge at each PN change
--------------------------------------

The PN swap switches overlapped for a moment and shorted the two integrating capacitors' inputs while the
amplifier drove their outputs, which lost about 5% of the stored charge. p2 switches between the swap and
the amplifier now leave both ends of the integrating capacitors floating in p1, when PN changes.

Detector integrator did not settle in p2
----------------------------------------

A residual of about 1 mV at the integrator's virtual ground was lost at every top-plate reset, 4.7 times
over per cycle. Raising the detector OTA tail from 20 to 80 uA brought the residual to 0.01 mV.

Whole-circuit runs slowed by the co-simulation
----------------------------------------------

Any XSPICE element (the logic's bridges, the detector bench's file source) makes ngspice cut the
truncation-error tolerance trtol from 7 to 1, which cost 1.6 times the CPU time in the first two cycles of
the whole circuit (209 s against 129 s). The whole-circuit and detector decks set ``xtrtol=7``, the value
every analog-only bench runs with. About 60% of the remaining time is spent in the two trim arrays' 1016
switch transistors, which the benches keep because they must simulate the product's netlist.

Detector integrator output common mode collapsed at the slow corners
--------------------------------------------------------------------

In the first detector only 4 of the amplifier's 50 uA were steered by its common-mode control. At
ss_1v08_0c the fixed sinks outran the branch current, the output common mode fell to 0.34 V in the first
p2, and the StrongARM could not decide, so +16 steps read as the wrong sign. The controlled sinks now carry
40% of the current, biased by a replica gated from vcm, and the output common mode stays at 0.57 to 0.77 V.
The cascode bias, first taken from vrefn, is now made from vdd by a long PMOS diode, because at ss the loads
sat in triode and at ff the cascodes had 0.1 V left.

Detector input common mode crept up
-----------------------------------

The residue and DAC capacitors' bottom plates were shorted to each other in p1 but left floating, so they
carried the previous top-plate swing into the next charge. At ss the integrator input rose by 20 mV over 29
cycles. These plates are now held at vcm in p1.

Mid-rail switches too weak at the slow cold corner
--------------------------------------------------

A 1 um transmission gate at 0.6 V measured about 50 kohm at ss_1v08_0c, so the p2 input short left
integrator jumps of 100 to 140 mV per cycle. The input short is now 8/16 um and the p1 shorts and residue
switches 2/4 um.

OTA bias stayed off after a supply ramp
---------------------------------------

From a supply ramp the OTA outputs sat near 0.47 V in p1 and collapsed in p2, and the residue was about
zero. The PMOS reference ``vbp`` needs the NMOS cascode bias ``vbnc`` to carry current, and ``vbnc`` was fed
from a PMOS on ``vbp``, so the pair had a stable state with no current and stayed in it. The block benches
never saw this, because their operating point found the live state. ``vbnc`` is now fed from ``vbpc``, whose
diode takes its current straight from the ibias mirror.

OTA held a state with its input pair off
----------------------------------------

With the bias alive, a ramp start could still leave the summing nodes near 0.25 V and the outputs near
0.1 V. The fixed folding current of 240 uA was larger than the 125 uA sink, so with the input pair off the
first-stage outputs rose even after the CMFB had cut its own current. The fixed part is now 80 uA and the
common-mode loop steers 270 uA. The control device and its replica are degenerated by 140 mV, which keeps
the common-mode loop gain and its phase margin near their old values.

Bottom plates lagged the input
------------------------------

Once the stage ran from a ramp, a full-scale 1 MHz sine showed a residue error of up to 7 mV that followed
the input slope. The 8 um p1 transmission gates are weak near 0.6 V at 1.2 V and delayed the bottom plates
by 0.7 ns. They are now 24 and 48 um wide.

Settling bench started from its references' charging
-----------------------------------------------------

Started from a ramp, the settling bench showed a 1.2% error that fell by e each cycle. Its references
charged 1 nF through 100 ohm, a 100 ns time constant. They now have the 2 ohm of the whole-circuit fixture.

Residue error that followed the input slope
-------------------------------------------

After the start-up fixes the whole circuit's residue at tt was right in shape but missed 2 Vin − D Vref by
up to 3.8 mV, with the error near zero at the sine's peaks and largest on its slopes. The input was taken at
the midpoint of the p1e falling edge, but the stage samples 0.45 ns earlier: the top-plate switches open
early in that heavily loaded edge, and the input path (the bench's 50 ohm source into about 3.7 pF, the
bootstrapped switch and the p1 switches) lags by less than that. A delay common to every sample is a shift
of the sampling clock and no error of the residue, so ``benches/residue_error.py`` now fits that one delay
(bounded to 2 ns either way) over all judged cycles, prints it as ``aperture_delay_ns`` and takes the input
there. An offset or a gain error cannot hide in it, which its tests check. The same run then gives 0.31 mV.

Settling at 85 C followed the common-mode loop (open)
-----------------------------------------------------

With the honest ramp start the settle row misses at ss_1v08_85c and ff_1v32_85c (0.0156%). The residue of
the long reference phase is flat to 6 uV from 60 to 195 ns, so leakage is not the cause. Each amplify phase
starts with a 70 to 90 mV common-mode jump when the reset switches open, and with one output near the rail at
full swing that jump reaches the differential residue. At ss_1v08_85c the tail decays with the common-mode
loop (about 6.7 ns), and at ff_1v32_85c it rings with it (45.5 degrees). Larger CMFB refresh capacitors made
it worse (0.040%) because their kick enlarges the jump. Refresh capacitors of 148 fF with Cc cut to 3.5 pF met
settle at ff_1v32_85c (0.0019%) but dropped the common-mode phase margin there to 40 degrees, so it was not
taken. The next step is the common-mode loop itself: its mirror pole at the control node and the jump at the
start of p2.

Common mode still drifting at the slow cold corner (open)
---------------------------------------------------------

At ss_1v08_0c the switched-capacitor CMFB closes only about a fifth of its error per cycle, so three cycles
after the ramp the output common mode still climbs by 15 to 40 mV per cycle. The low output then falls below
0.25 V and the gain changes from cycle to cycle, and the settle figure (0.069%) compares two runs at
different common-mode points. Within each cycle the residue is settled to 7 uV.

Trim window stepped the wrong way from code 32 (open)
-----------------------------------------------------

The whole circuit over one 32-cycle window at tt stepped from 96 to 95, toward the match, but from 32 to 31,
away from it (whole_window, schematic, ``signoff sim`` at tt_1v20_27c). Both runs start from the same reset,
so they see the same input phase and the same PN sequence, and both windows read a positive ratio error.
At code 64 the residue of whole_run stays within 0.31 mV, so the stage's own ratio error there is below about
0.07%, and at code 32 the true error is near -0.32%, which must read negative. The 32-step signal is only
about 14 mV·cycle over 32 cycles, while a skew between the detector's and the MDAC's sampling instants
leaks about 32 mV·cycle rms per ns over the same window for this 1.07 MHz full-scale input. The MDAC samples
0.45 ns before the midpoint of the p1e edge, because its top-plate switches at 0.6 V open early in that edge,
while the detector's top plates reset to vrefn and its input path has its own 470 ohm and transmission gate,
so the two instants are not matched to the 10 ps that the plan asks for. The next step is to give the
detector the MDAC's sampling network in scale (same switch types at the same levels, released by the same
edge) and to measure the remaining skew with the near-Nyquist case.

Detector tracking lag differs from the stimulus's (open)
--------------------------------------------------------

The detector bench builds the residue from the input as the MDAC would have sampled it 0.9 ns before p1e
opens, at every corner. The detector's own input lag measured 0.34 ns at tt and about 1.1 ns at ss_1v08_0c
without a series resistor, because its input transmission gate runs at mid-rail on 1.08 V. A lag mismatch
leaks about 21 mV·cycle per ns into a 128-cycle window against a 24.8 mV·cycle signal. A 950 ohm series
resistor fixed ff_1v32_85c at -16 steps and broke ss_1v08_0c at +16, and 470 ohm did the same. The resistor
stays at 470 ohm and the row is open until the detector's sampling network is matched to the MDAC's.

Detector OTA phase margin read low in its bench
-----------------------------------------------

The det_ota_ac bench first gave 8 degrees at ss_1v08_0c. Its 100 Gohm bias resistors let leakage float the
summing nodes to 0.6 V, where the NMOS switches are weak. Inductors to vrefn now set the DC level while
leaving the loop open at AC, and the margin reads 76 degrees there.

Logic slack read as zero
------------------------

The first slack script of the logic flow printed 0.0000 ns at every corner, because OpenSTA answers
``worst_slack`` in seconds and the script formatted it in nanoseconds without scaling. It also called a
command the installed OpenROAD no longer has. The script now reads both Liberty corners as scenes in one
session and scales the answer by 1e9, and ``ctrl_flow.sh`` fails if the slack line is missing.

Logic bench out of step with its model
--------------------------------------

Two bench faults showed up as false failures. The reset test reported unknown outputs because ``rst_n``
started low at time zero, which gives no falling edge to an asynchronous reset in simulation; it now starts
unknown and falls at 1 ns, as a power-up reset does. The load task waited one extra falling edge, so the model
skipped a cycle and an aligned PN block counted 15 ones. After both fixes the bench was checked against
planted changes to the RTL (wrong step direction, PN complement removed, thermometer off by one, each guard
and each window threshold), and each gave failures.

Guard intervals in the trim logic
---------------------------------

A 4096-cycle window used to be left out whole for one over-range cycle, so short echo overloads every few
thousand cycles stalled the loop. The logic now judges over-range and activity per 128-cycle guard interval
and restarts the detector at each one (``win_start``), while the code still steps only at the end of a
window. The thresholds and the guard length are named parameters in the RTL, and ctrl_bench reads them from
there, so the bench follows the 4096-cycle threshold when the model's study changes it.

Besides its random cases, ctrl_bench runs fixed bursts of 3 over-range cycles in every 4096-cycle window.
One starts on the last cycle of an interval and one ends on the first cycle of the next, and the intervals
that hold a burst carry a strongly negative count, so the code turns down if any of them is used and steps
less often if clean intervals are dropped. The bench also compares the accumulator with its model every
cycle. We checked it in Icarus (seed 7) against changed copies of the RTL: the over-range flag cleared only
at the window start, the last or the first cycle of an interval missing from the flag, ``win_start`` only
at the window start, the count restarted only at the window start and ``half[0]`` reset to 0. Each gave
failures. Raising the 1024 or 4096-cycle threshold gave none, as it should. The first of these changes is
kept as the planted logic fault.

Sub-ADC bench faults
--------------------

The comp_offset bench first capped the time step at 50 ps, so one sample took over six minutes. A B-source
``pwl()`` kept its last slope past its end and drove the input to 2.6 V. With ramped supplies, lat and p2 got
one extra rising edge, which shifted the edge counts of the measurements by one. The bench now steps at 1 ns
with a 10 ns maximum, ends its input with a flat point and counts edges after the ramp.

Flat loop gain with cascode compensation
----------------------------------------

The first OTA with its Miller capacitor returned to the NMOS cascode source (Ahuja compensation) showed a
loop gain flat near 0 dB from 60 to 250 MHz, and the phase margin went negative at ss_1v08_0c (ota_ac). The
plateau sits near beta times the input pair's gm over the cascode's gm. It cleared once the NMOS cascode was
widened to 360/0.5 um, which lowers the plateau by the cascode's larger gm.

Common-mode replica off by tens of millivolts
---------------------------------------------

The tenth-scale replica that sets the CMFB reference first sat 25 to 76 mV away from the folding node it
copies. Its 1.5 um fingers against the main devices' 7.5 um shifted Vgs by 29 mV, and a replica cascode left
its PMOS mirror in triode at ss. The replica now uses the main devices' finger widths, has no cascode, and
carries a 1.5% width trim for the difference in drain voltage.

Sampled noise read low through a noiseless source
-------------------------------------------------

A noiseless 100 ohm input resistor in the noise bench removed part of the sampled kT/C and read 56 uV instead
of 73 uV at tt and 85 C. The input resistors of the p1 configuration now keep their noise, and the sampled
part agrees with kT(C1 + C2 + Cp).

Stage dead where the booster did not boost
------------------------------------------

With the fixed folding current (290 uA per side) above the NMOS sinks (125 uA), the OTA can hold a state with
its input pair off when its summing nodes are low and nothing resets them. At ss_1v08_0c the first-cut
titrim_booster left its output near 0 V in p1 (1.04 V at ss_1v08_85c), so the release switches never reset
the summing nodes, and settle read 14% at ss_1v08_0c and 1.39% at ss_1v08_85c. The booster must lift the
release gates at every corner, and the stage's start-up from a cold supply is checked by the startup bench.

Booster returned its boost to the supply
----------------------------------------

The first titrim_booster gated its precharge PMOS from its own output, which carries the release gates and
rises slowly. The precharge switch stayed on through the rising edge and handed most of the boost back to
vdd, so ``rel`` reached only 1.34 V at tt. The precharge switch now has its own lightly loaded gate node,
which follows the boosted plate within picoseconds.

Booster never boosted at the slow cold corner
---------------------------------------------

The booster's output switch gate (``drive``) went to vcm through an NMOS with 0.48 V of gate drive at
ss_1v08_0c, below its threshold. The output switch stayed off, ``rel`` stayed near 0 V, and neither the
MDAC nor the detector sampled at all (frontend_skew found no held signal). ``drive`` now goes to vcm through
a transmission gate, and ``rel`` reaches 1.49 V there.

Skew that was the readout's own
-------------------------------

Three readouts of the skew bench measured themselves instead of the front end. Residue and DAC plates of
the detector left floating after p1 carried the top plates' swing at that edge into the reading (360 ps).
Held summing nodes at ±0.25 V steered the OTA's input pair, whose nonlinear input capacitance scattered the
MDAC's reading by 1.5 mV, several picoseconds of fitted delay, and 50 ps in one mismatch sample. Samples
near the sine's peaks turned a 1% gain change into hundreds of picoseconds. The bench now clamps every
detector bottom plate to vcm for the reading, reads the MDAC's sample through its own amplify phase with the
DAC level that keeps the residue in range, and places the releases near the sine's level crossings.

Detector input bootstraps sized by capacitance alone sampled late
-----------------------------------------------------------------

Scaled by capacitance alone, the detector's input bootstraps would be 0.575 of the MDAC's. That sampled 12
to 27 ps late over the corners, and 0.69 sampled 7 to 9 ps early, because the top-plate nodes carry different
parasitics. Scale 0.66 centres the four corners.

Detector integrator common mode spread over the corners
-------------------------------------------------------

The NMOS-input titrim_det_ota first took its folding current from ibias alone, and the branch current was
left to mirror errors. Its output common mode ranged from 0.30 to 0.69 V over the corners. The source current
is now mirrored from replicas of the tail and the sink, and the spread is 0.59 to 0.75 V.

Integrator loop pole from narrow gates at vcm
---------------------------------------------

Narrow transmission gates at vcm between the detector's summing node and its amplifier put a pole near unity
gain, 21 degrees of margin at ss_1v08_0c (det_ota_ac). Wider gates and a smaller input pair fixed it. The
wider gates add switch charge after the PN swap, which the detector offset row is meant to measure.

Extracted detector counted the same sign for both errors
--------------------------------------------------------

The first full layout made the extracted detector count -19 for both signs of a 16-step error at tt, with a
234 mV integrator peak. The 9 fF feedback capacitor's plates carried 40 to 50 fF of wiring, and the residue
and decision lines coupled a few fF onto the integrator's inputs after the PN swap. Moving the feedback
capacitor over its switches and giving the integrator's nets tracks with empty neighbours brought the count
to +1 and +1. The rest came from integrator wires under the bottom plates of the residue and DAC capacitors
(1.6 fF each). Running those channels in the gaps between capacitor rows gave -1 and +1, both correct.

Output common mode started slowly
---------------------------------

The settle bench read the output common mode 75 mV from vcm at tt, although the CMFB's settled point was
within a few millivolts. The refresh capacitors were half the sense capacitors, so each p1 removed only a
third of the error, and the tenth-scale common-mode reference took over 300 ns to settle while the refresh
charge dragged it. The gates on the control node added about 4 mV at every p1 opening. The refresh
capacitors are now 650 fF, four times the sense capacitors, the gates are wider with 3:4 NMOS to PMOS, the
reference is a fifth-scale copy, and the control device is 0.75 um long. The error is 2 to 7 mV at the four
corners (settle, ``signoff sim``).

Common-mode reference off at the supply ends
--------------------------------------------

The control device's drain sits at the cascode node (0.36 V at 1.08 V, 0.54 V at ff), while its copy's drain
is the reference itself. At 0.5 um that cost about 50 mV per volt, +8 mV at ss_1v08_0c and -10 mV at
ff_1v32_85c. A cascoded copy matched the drains but coupled the input common mode into the reference, and
from a cold start it held the output about 300 mV low for 400 ns. The control device went to 0.75 um instead.

Load degeneration moved the common mode
---------------------------------------

Resistors under the second-stage loads shifted vbp, and the undegenerated source of the input cascode bias on
the same line then carried more current. The folding balance moved and the output common mode went to
-12 mV at tt and -15 mV at ff. Every source on vbp now has a resistor scaled to its current.

Noise above the row after three attempts
----------------------------------------

The noise row reads 117.7 to 121.1 uV at 85 C against 100 uV (noise bench, ``signoff sim``). The sampled
part is 70 to 77 uV, close to kT(C1 + C2 + Cp), and the amplify part 89 to 99 uV against its 62 uV budget.
Twice as wide p2 feedback and DAC switches took the amplify part at tt from 101.8 to 96.2 uV, and 150 ohm
under each second-stage load took it to 92.3 uV. Cc of 6 pF with about 1.5 times the input gm gave 93.0 uV
at 1.59 mA and 48 fF more on the summing nodes, and was not kept. The per-device shares barely moved between
the attempts: input pair 16%, NMOS cascodes 13%, loads 17%, fixed sources 15.5%, and the MDAC's z2 and f1
switches 15.6%. Reaching 100 uV needs 2 to 2.4 times less amplify-phase noise power, which these steps did
not approach within the power row.

Noise, fourth attempt: output capacitance and the slewing it costs
------------------------------------------------------------------

We started the fourth attempt from the spectrum. A per-device breakdown of the noise bench's amplify-phase
.noise at tt_1v20_27c (85 C) puts 65% of the noise power above 100 MHz, although beta·GBW is 78 MHz. The
input pair's noise passes almost flat to about 300 MHz, because the cascode compensation holds the loop gain
on a plateau near beta·gm1/gm_k past crossover (see "Flat loop gain with cascode compensation"). The loads,
sinks and NMOS cascodes fill the band from 0.3 to 10 GHz. At the ss corners the p2 transmission gates at vcm
get 0.48 V of gate drive, and the PMOS halves of z2 and f1 alone give 22% of the amplify noise. The remedy
the spectrum points to is capacitance on the outputs and a larger Cc, not more gm.

A 2 pF capacitor between the outputs is seen only by the differential loop, so cmfb_ac does not change. It
took the amplify part to 72.1 uV at tt, 77.7 uV at the ss corners and 71.5 uV at ff_1v32_85c, 102.5 to
105.0 uV in all, with no extra current and at least 66 degrees of phase margin. Settling broke: 0.0115% at
ss_1v08_85c and 0.0137% at ff_1v32_85c, with the output common mode 13.2 and 13.7 mV off at the ss corners.
The second stage is class A, and with Cc on the cascode source the first-stage output is free to jump. The
driver of the falling side is overdriven, while the rising side gets only its load's 190 uA less the sink
current that Cc pulls away. The output common mode dips by 190 to 220 mV, the low output reaches 0.15 V and
the residue overshoots by 7 to 11% before it settles. The tail (455 uA) also exceeds one side's folding
current (380 uA), so the folding node of the side that takes the whole tail falls to about 0.27 V while
slewing and has to recover before linear settling starts.

Giving the rising side its charge costs current. We doubled the second stage (0.38 mA more at tt, about
0.46 mW, so the stage would draw about 2.30 mW), put 5 pF between the outputs, raised Cc to 5 pF and made the
p2 feedback and DAC switches twice as wide again. The results are below. Noise and settling meet their rows
together only at their limits, and the output common mode misses at ss_1v08_0c. The wider switches also add
junction capacitance to the bottom plates of C1 and C2, which moves the front end's tracking.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise
     - Settling
     - Output common mode
     - Phase margin
   * - tt_1v20_27c
     - 97.3 uV
     - 0.0022 %
     - 3.4 mV
     - 84.2 deg
   * - ss_1v08_0c
     - 96.3 uV
     - 0.0027 %
     - **12.1 mV**
     - 86.7 deg
   * - ss_1v08_85c
     - 96.3 uV
     - 0.0095 %
     - 4.3 mV
     - 85.4 deg
   * - ff_1v32_85c
     - 99.9 uV
     - 0.0097 %
     - 4.8 mV
     - 75.2 deg

Gain, gain across the swing and the common-mode loop's margin held at every corner. Moving either way along
this line does not help. With the doubled second stage and Cc of 5 pF but the switches as they were, 6 pF
between the outputs gave 97.1 to 99.4 uV but settled to 0.026% at ss_1v08_85c. A 2.2 times larger second
stage with 5.5 pF gave 100.3 uV at ff_1v32_85c, because the larger loads add their own noise and the faster
second stage widens the plateau band. With 1.5 times the second-stage current, 4 pF between the outputs and
Cc of 5.5 pF, settling reached 0.023% at ff_1v32_85c and 0.054% at ss_1v08_85c.

The noise factor cannot be lowered in place of the capacitance. The other first-stage devices add 1.9 to 2.5
times the input pair's own noise, mostly from the sinks, the degenerated fixed sources and the NMOS cascodes,
and 1.08 V leaves no headroom for more degeneration. In the doubled-stage case, twice the fixed sources'
resistor lowered the amplify noise power by 8% at ff_1v32_85c, but the gain at 0.3 V fell to 79.4 dB and the
output common mode moved 10.6 mV at ss_1v08_85c.

Two quick tries at a push-pull second stage, each with 2 pF between the outputs, did not help. Load gates
coupled through 1 pF from the first-stage outputs cut the phase margin to 57 degrees at ff_1v32_85c and made
the common-mode dip larger. Load gates coupled from the output common mode still dipped by 220 mV there, and
the residue of the long run ended 55 mV from 2 Vin - D Vref.

The design is left as it was. To meet the row with margin, the stage needs large-signal current that is not
quiescent current, so that about 5 pF between the outputs can be slewed within the power row. That means a
properly designed class-AB second stage whose output common mode is held during slewing, or a first stage
without folding sources, whose noise factor we estimate near 1.5.

The table and the 2 pF case come from the schematic with ``signoff sim`` of the noise, settle, ota_ac and
cmfb_ac benches at each corner, with the cells changed as described and not kept. The breakdown, the
waveforms and the other cases come from the same bench decks and corner models run by hand in ngspice, and
the currents from the ota_ac deck's operating point at tt_1v20_27c.

These noise figures come from the bench as it was, with D = 0 alone in the amplify phase (see the next
entry). With D = +1 the case in the table reads 100.5 uV at ff_1v32_85c (by hand), so even its noise row
does not hold.

Noise bench read the amplify phase at D = 0 only
------------------------------------------------

The amplify-phase run held D = 0, where C2 reaches vcm through transmission gates. With D = +1 it reaches
the references through single devices. At ff_1v32_85c that case is the noisier, 89.7 against 89.0 uV of
amplify noise, while at the ss corners D = 0 is the noisier by 4.6 uV. The bench now runs both and keeps the
worse. D = -1 uses the same devices with the sides swapped, so it is not run. The row now reads 117.8 uV at
tt_1v20_27c, 121.1 uV at both ss corners and 118.2 uV at ff_1v32_85c (schematic, noise bench, ``signoff sim``).
Each figure is read from the plot that its own run leaves current, and the plots are destroyed after it, so a
run that fails leaves its figure missing instead of repeating an earlier total.

Detector sampled late once drawn
--------------------------------

With the extracted detector in every bench, frontend_skew read 17 to 35 ps at full scale and up to 42 ps at
the levels (sign-off run of ``.ci/run`` on commit dd38fea), against 6 ps at tt and 0.2 ps at ss_1v08_0c on
the schematic. The drawn detector adds 80 to 94 fF of wiring to each input plate and about 93 fF to each
top plate, and the bootstrap scale of 0.66 had been centred on the schematic. A trial with the detector's
bootstraps at scale 0.76 in the skew bench alone (``signoff sim`` on commit 1d55d8d) read 5.2 to 6.1 ps at tt
in every case and 8.9 ps at full scale at ss_1v08_85c, but 20 and 27 ps there at 0.9 and 0.3 V per side. The
level cases at the slow hot corner looked as if they needed the release switches centred on the layout too.

Part of that spread was the bench's own. At reltol 1e-3 the MDAC's reading of the 50 mV level sines scattered
by several picoseconds, and a hand run of the skew deck at ss_1v08_85c, 0.3 V per side and scale 0.84 read
3.3 ps there against 8.4 ps at reltol 1e-4 (extracted detector of commit dd38fea). The bench now runs at the
configuration's reltol of 1e-4. What remains is real and lies mostly in the MDAC's branch. At ss_1v08_85c it
takes its sample 602 ps after the release edge at full scale and 590 ps with 0.3 V per side, while the
detector's branch moves by 4 ps, so the full-scale case reads earlier than the level cases there.

The layout of commit 81b21bd has 89 and 76 fF of wiring on the input plates and 82 fF on each top plate. With
the detector's bootstraps at scale 0.79 and the release switches left as drawn, every case is within 10 ps
(``signoff sim`` of frontend_skew at commit 285e350, extracted detector):

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale
     - 0.3 V per side
     - 0.9 V per side
   * - tt_1v20_27c
     - -3.8 ps
     - -4.3 ps
     - -3.3 ps
   * - ss_1v08_0c
     - -6.5 ps
     - +0.6 ps
     - -2.3 ps
   * - ss_1v08_85c
     - -6.5 ps
     - +9.6 ps
     - -3.3 ps
   * - ff_1v32_85c
     - -3.4 ps
     - -2.1 ps
     - -4.3 ps

A negative skew means that the detector samples first. The 0.3 V case at ss_1v08_85c has only 0.4 ps of
margin, and the same scale cannot move it without pushing the full-scale cases toward -10 ps, so a further
layout change that adds wiring to an input plate needs this table again.

Detector offset after the PN swap (open)
----------------------------------------

The detector_offset bench runs the extracted detector with its own bootstraps and booster on a quiet input
at vcm with no ratio error, so everything ahead of the PN swap is the same in each cycle. It splits each of
32 integrator steps into the parts that follow this and the last cycle's PN, the decision, a known 4 mV
calibration residue (which gives the residue-to-integrator gain) and the integrator's level. The mean of
what is left is the offset at the residue scale. All figures below are ``signoff sim`` of that bench at
tt_1v20_27c on the extracted detector.

.. list-table::
   :header-rows: 1

   * - Commit
     - Offset
     - Constant part
     - Leak per cycle
     - Integrator's mean level
   * - c103ec5 (feedback through its own PN swap)
     - -1069 uV
     - -2.3 mV
     - 1.8%
     - -73 mV
   * - 81b21bd (feedback polarity times PN)
     - +650 uV
     - -1.0 mV
     - 2.1%
     - -78 mV

Two causes act after the swap. The feedback capacitor went through its own PN swap and then through the
integrator's, so it reached the integrator unswapped, and so did all of its charge that does not follow
the decision: switch charge, and its plates' wiring (19 and 22 fF once drawn) charged against a virtual
ground that is not at vcm. The feedback polarity is now the decision times the PN of the coming p2 and the
capacitor goes straight to the top plates, so that charge is chopped with the signal. The constant part fell
from -2.3 to -1.0 mV.

The second cause is a leak of about 2% of the integrator per cycle. The amplifier's input error, the
integrator's level over its gain, is left on the 1.3 pF of top plates and lost at every reset. A DC sweep of
titrim_det_ota alone at tt (schematic, run by hand) gave a differential gain of 295, or 49 dB, which with
the top plates at 4.3 times the integrating capacitor accounts for the leak. The loop holds the integrator
at the comparator's effective threshold, which the extracted detector puts near -75 mV, so the leak adds
+1.3 to +1.7 mV per cycle. The comparator sits after the swap, so every millivolt of its offset in a
mismatch sample adds about 20 uV per cycle as well.

We tried three ways to chop the comparator, swapping its inputs by the PN of the last p2 and decoding the
decision with the same PN. With one latch open during p2, det_bit and the polarity logic changed at each PN
change while the integrator was connected, and the feedback step differed by 25 mV between the two PN values.
With a latch that changes as p2 falls, the input swap changed 0.3 ns before the decision, decisions came out
wrong with the integrator at +190 and +280 mV, and the run took 3.8 CPU-minutes instead of 0.5. With the swap
set during p2 and the decoding changed as p2 falls, the run at tt had not finished after 15 CPU-minutes and
was stopped. None of them is kept. The next step is to find what stalls the last version, which has the right
timing, or to raise the amplifier's gain by about 30 dB and bring the comparator's threshold to zero.

With the feedback chopped and the bootstraps at scale 0.79, the offset is +650 uV at tt_1v20_27c, -60 uV at
ss_1v08_0c, +179 uV at ss_1v08_85c and +1307 uV at ff_1v32_85c, and -11 to +863 uV in the four mismatch
samples at tt (``signoff sim`` of detector_offset, extracted, commits 81b21bd and 285e350). For +16 steps,
detector_sign counted +1 to +3 in all four samples at tt_1v20_27c and at ss_1v08_85c, the wrong sign, and
detector_short_window counted +1 for both signs of 32 steps at both corners (``signoff sim`` at commit
f5bd7aa, extracted). Those benches add 10 mV ahead of the swap, which the quiet-input offset bench does not.
The leak can let part of it through, since the integrator's level then follows the running sum of PN times
10 mV and the leak of that level need not cancel over a window. This is not measured yet.

Output common mode followed the supply
--------------------------------------

At the crossings the settle bench read the output common mode 17.06 mV from vcm at ss_1v32_0c (schematic,
``signoff sim`` with the crossings configuration), against 2.1 to 7.1 mV at the sign-off corners. The
static error, vcmfb − vcmref at the operating point of the ota_ac deck, ran from +4.9 mV at ss_1v08_0c to
−14.3 mV at ss_1v32_0c and −11.6 mV at ff_1v32_85c, so the copy that makes vcmref moved by about 80 mV per
volt of supply at the slow corner. Holding the bias lines (vbnc, vbic, vbpc, vbf and vbp) fixed by hand took
out only 7 of the 19 mV between 1.08 and 1.32 V.

Most of the rest came from the copy itself. Its control-path device Xrm had vdd − vcmref across it, 0.43 to
0.66 V, while the diode Xpd that it copies holds 0.59 V at either supply, so its current rose 1.6% more
than the main path's. The copy's NMOS cascode has its drain on rd, which follows vdd, and at 0.5 um it passed
about 4% of that swing to the copy's sink, another 0.6% of current. Each percent of error in the copy's
steered current moved the output common mode by about 3 mV, because the control device and its copy were
degenerated by about 100 mV.

Xrm now has a PMOS cascode on vbpc, and both degeneration resistors are four times wider (about 25 mV at
tt). The static error is −8.7 to +5.0 mV over the eight corners, and the common-mode loop keeps at least
68.9 degrees. These did not help (static error at ss_1v08_0c and ss_1v32_0c):

.. list-table::
   :header-rows: 1

   * - Change
     - ss_1v08_0c
     - ss_1v32_0c
   * - None
     - +4.9 mV
     - −14.3 mV
   * - Control device and copy at 1.5 um
     - +1.4 mV
     - −16.2 mV
   * - Cascode on vbic under the copy's control device, as under the main one
     - +0.6 mV
     - −17.8 mV
   * - Copy's NMOS cascode at 1 um
     - −9.7 mV
     - −27.7 mV
   * - Second NMOS cascode on vbic above the copy's
     - +5.0 mV
     - −13.9 mV

The second cascode has no room at 1.08 V, where rd sits near 0.38 V. The copy still lumps half the tail
into its sink at the sink's drain voltage, while the real tail sits at the input common mode less a gate
voltage. A copy of the input pair would need vcm, which the OTA has no port for.

Gain lost at the top of the swing at the fast hot corner
--------------------------------------------------------

At the crossings ota_gain_swing read 76.95 dB at ff_1v08_85c (schematic, ``signoff sim`` with the
crossings configuration), and 80.19 dB at ss_1v08_85c. Two devices run out of headroom at 1.08 V and 85 C.
At the fast corner the driver's gate, which is the first-stage output, sat at 0.32 V, so the NMOS cascode
had 0.10 V for a saturation voltage of 0.14 V and the first stage lost gain at every output level. With
0.9 V out, the load had 0.153 V for 0.152 V, and its output conductance rose from 17 to 119 uS.

A narrower and longer driver lifts its gate, and wider loads, with their bias diode and the input cascode's
bias source at the same density, lower their saturation voltage. A 36/1.25 um driver alone raised the
noise at ff_1v32_85c from 118.2 to 120.4 uV, while 900 um loads alone lowered it to 118.1 uV, so the
driver's size trades the gain at ff_1v08_85c against the noise at ff_1v32_85c. We kept 38/1.2 um drivers
with 1500 um loads.

.. list-table::
   :header-rows: 1

   * - Driver
     - Loads
     - Gain out to 0.3 V at ff_1v08_85c
     - Noise at ff_1v32_85c
   * - 40/1 um
     - 600 um
     - 76.95 dB
     - 118.2 uV
   * - 40/1.15 um
     - 1200 um
     - 79.76 dB
     - 118.9 uV
   * - 38/1.2 um
     - 1200 um
     - 80.48 dB
     - 119.6 uV
   * - 38/1.2 um
     - 1500 um
     - 80.79 dB
     - 119.3 uV
   * - 36/1.25 um
     - 900 um
     - 80.47 dB
     - 120.3 uV
   * - 36/1.25 um
     - 1200 um
     - 80.94 dB
     - 120.1 uV

A 60/1.5 um driver, at the old W/L, put its gate 10 mV lower (76.05 dB). Loads 2 um long gave no more than
wider ones. NMOS cascodes and their replicas 4/3 wider raised the sink drain by 9 mV (76.65 dB). A wider
triode device in the cascode bias (4 um) lowered the sink drain. With the old driver and 900 um loads that
gave 79.2 dB at ff_1v08_85c, but it left the sinks near their knee at the slow corners, with 79.8 dB at
ss_1v08_85c and a static common-mode error of 9.8 mV at ss_1v08_0c. Ten percent more second-stage current (990 um loads) with the 36/1.25 um driver raised the
noise to 121.3 uV. The noise at the other sign-off corners fell with the kept sizes, to 116.1 uV at tt_1v20_27c and
118.4 uV at both ss corners.

The figures in the tables and in the attempts come from the ota_ac and noise decks as ``signoff sim`` writes
them, run by hand in ngspice with the same corner models and the cells changed as described. The kept
design's figures come from ``signoff sim`` and are listed under "Crossings and sign-off corners after the
OTA changes".

Crossings and sign-off corners after the OTA changes
----------------------------------------------------

With both changes every OTA row holds at the four sign-off corners and at the four crossings (schematic,
``signoff sim`` on commit 1916edd, the crossings with the crossings configuration). The noise row is still
missed, as the fourth attempt left it, and the noise bench runs at the sign-off corners only. The OTA draws
1.35 mA at tt_1v20_27c, as before, from the ota_ac deck's operating point. The startup bench reads 2 cycles at
tt_1v20_27c, ss_1v08_0c and ff_1v32_85c, one more than before at tt_1v20_27c. Run by hand at tt_1v20_27c, the
first cycle after the ramp misses by 21.7 mV against 0.17 mV before, and by 3.6 mV with the 1500 um loads
alone, so the loads' gate capacitance on vbp slows the bias start.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota_gain
     - ota_pm
     - ota_gain_swing
     - cmfb_pm
     - settle
     - out_cm
     - noise at 85 C
   * - tt_1v20_27c
     - 88.58 dB
     - 84.9 deg
     - 87.31 dB
     - 71.9 deg
     - 0.000044 %
     - 0.72 mV
     - 116.1 uV
   * - ss_1v08_0c
     - 88.44 dB
     - 84.8 deg
     - 86.27 dB
     - 74.8 deg
     - 0.0015 %
     - 5.98 mV
     - 118.4 uV
   * - ss_1v08_85c
     - 85.16 dB
     - 86.0 deg
     - 81.64 dB
     - 74.8 deg
     - 0.0014 %
     - 2.53 mV
     - 118.4 uV
   * - ff_1v32_85c
     - 84.95 dB
     - 77.9 deg
     - 83.34 dB
     - 68.9 deg
     - 0.0015 %
     - 3.38 mV
     - 119.3 uV
   * - ss_1v32_0c
     - 90.13 dB
     - 88.9 deg
     - 89.13 dB
     - 74.1 deg
     - 0.0022 %
     - 4.43 mV
     - not run
   * - ff_1v08_85c
     - 84.22 dB
     - 77.8 deg
     - 80.79 dB
     - 69.5 deg
     - 0.0025 %
     - 1.61 mV
     - not run
   * - ss_1v08_85c_bcs
     - 85.09 dB
     - 79.2 deg
     - 81.77 dB
     - 71.7 deg
     - 0.0018 %
     - 3.60 mV
     - not run
   * - ff_1v32_0c_wcs
     - 90.57 dB
     - 88.3 deg
     - 89.57 dB
     - 73.8 deg
     - 0.00055 %
     - 5.40 mV
     - not run

OTA changes for the crossings taken out again
---------------------------------------------

The two OTA changes above met every OTA row at all eight corners, but they moved the skew bench's level case
at ss_1v08_85c with 0.3 V per side from 9.6 ps to 37.0 ps (``signoff sim`` of frontend_skew on the merge of
both, extracted detector). In that case the residue reaches -0.64 V differential, at the edge of the OTA's
swing, and both fits lost accuracy there: the MDAC's fit residual rose from 0.00064 to 0.0014 and the
detector's from 0.00016 to 0.00096, while the MDAC's fitted delay moved by -14 ps and the detector's by
+13 ps. The full-scale case at the same corner read 4.4 ps. We put the OTA back as it was, so the crossings
misses of ota_gain_swing at ff_1v08_85c and out_cm at ss_1v32_0c stand again. The changes above are the
way to mend them once we know why the level case moves, which a look at the detector's reading with the
OTA at the edge of its swing should tell.

Comparator search stopped at a looser truncation tolerance
----------------------------------------------------------

With ``trtol=20`` in ``benches/comp_offset.sp`` two of the 30 mismatch samples at tt_1v20_27c (3 and 29)
stopped at about 5 ns with a timestep too small on the latch clock, so the four offset rows had no value
(sign-off run of ``.ci/run`` in a fresh clone of commit f4dd323). A single sample had read the same offsets
within 0.02 mV at 17% less CPU. The deck is back at the default tolerance, with which all 30 samples run
(``signoff sim``, 30 samples at tt). The whole-window bench had failed the same way at trtol 20 from code 96
before that run, and stays at 7 too.

Whole-circuit benches simulated the detector's schematic
--------------------------------------------------------

The datasheet and README said that every bench holding the detector simulated its extracted layout. The
netlists of the sign-off run of commit 5bc21f9 showed otherwise for whole_run, whole_window and the two
whole-circuit cases. Their fixture instantiated the top level ``titrim``, which the configuration listed as
a cell, and a listed parent brings its children's schematics with it. So main_window passed from codes 32
and 96 on a detector without its layout's offset.

The fix takes ``titrim`` off the cell list and has ``benches/whole_fixture.inc`` include
``cells/titrim.spice``, so the configuration supplies the detector's extraction. In the sign-off run of
commit a58b161 the window from code 96 then stepped to 97, away from the match, where the schematic had
stepped it to 95 (run of commit 3b11ee6). From code 32 both step to 33. The drawn detector's offset after
the PN swap outweighs the ratio error of one 32-cycle window, as detector_short_window already showed, so
main_window stands in the pending list with that cause. whole_run still meets main_run at every corner
with the extraction (0.59 mV worst, at ff_1v32_85c). The start-up bench is unchanged, since it holds no
detector, only capacitors for its loads.

Model agreement ran a drifted copy of the detector bench
--------------------------------------------------------

model_agree first ran its own copy of ``benches/detector.sp`` with more vectors saved. Within the same day
the copy still had the detector's bootstraps at scale 0.66 while the detector bench had moved to 0.79, so
the two judged different front ends. model_agree now runs ``benches/detector.sp`` itself, which saves the
held input, D, PN and p2 for it, and one script finds the window reset for the three detector measurements.
A split of the capacitor reader then left model_agree asking for C1, which its detector-only netlist does
not hold (``signoff sim`` of model_agree at tt stopped with a KeyError), and it now reads the trim
capacitors only where the netlist has them.

Drawn comparator decided at -68 mV
----------------------------------

In the detector_offset bench the extracted detector's loop held its integrator between about -140 and
-55 mV, and the comparator decided as if its threshold were -68 mV, against about 0 mV on the schematic
(``signoff sim`` at tt_1v20_27c, commit 15aed81). The comparator latches 0.3 ns after p2 falls, while y1 and
y2 float and the amplifier outputs still move, and its layout was not symmetric. It shared rows and a riser
column with the amplifier, so ao1 and ao2 ran beside its internal nodes (up to 6.8 fF to one latch input).
det_bit ran next to the latch node of one side for about 60 um (13.2 fF), every drain strip sat on the same
side, and y2 carried 7 fF more to ground than y1.

The comparator is now drawn mirror-symmetric about its own axis, in rows of its own, with a vss track on
each side of its internal nodes, the decision lines, the clock, y1, y2, x1, x2 and the amplifier's switch
nodes, and the shorter track of each pair drawn as long as its partner. The extracted threshold is now
-4.0 to +1.4 mV at tt and within about 20 mV of zero at the other corners, where the loop's levels leave a
wide bracket. The offset after the swap changed from +653, -61, +183 and +1313 uV per cycle to -266, +593,
+202 and +311 uV (tt, ss_1v08_0c, ss_1v08_85c, ff_1v32_85c), extracted, commit 0b519ff, ``signoff sim``.
The shields raise the area from 28,660 to 34,022 um2.

This layout is taken out again, and the detector is drawn as before. In a run of ``.ci/run`` on commit
30ec4f4 (schematic front end with the extracted detector) it moved the front-end skew at ss_1v08_0c from 6.5, 0.6 and 2.3 ps to -10.2, -11.2 and -13.1 ps
(full scale, 0.3 V and 0.9 V per side, the detector now sampling first), so frontend_skew and
frontend_skew_levels were missed there. Its top plate and residue and DAC plates carry 4 to 8 fF more
wiring. The bootstrap scale cannot take it back, since at 0.86 every corner moved further and the 0.3 V
case at ss_1v08_85c already sat at +5.8 ps against -8.2 ps at 0.9 V. The detector bench also took 129
CPU-minutes against 74, since a comparator whose threshold sits at zero often decides on a few millivolts
and regenerates slowly. detector_sign was wrong in 9 of 32 runs instead of 14. The layout stays on branch
det-layout-symmetry for a redraw that keeps the input plates' wiring.

The offset that remains is the integrator's leak acting on its mean level. With its first feedback forced
positive, the modulator's integrator sits about half a feedback step below its threshold on average, and
that is what makes a window's count the exact sign of its input. So even with the threshold at zero the
leak gives an offset of about leak times half a step, 1.5% of 45 mV at tt. Reaching 5 uV per cycle needs a leak
near 0.01%, that is about 80 dB of integrator loop gain, or roughly 94 dB from the amplifier with the top
plates' 1.3 pF against 300 fF of integrating capacitance.

Regulated cascodes in the detector amplifier (not kept)
-------------------------------------------------------

To cut the leak we gave titrim_det_ota regulated cascodes: a single-device booster on each PMOS and NMOS
cascode, with a replica branch whose devices sit at the voltages of the devices they copy. On the schematic
its DC gain rose from 47 to 53 dB to 80 to 93 dB over the corners with at least 70 degrees of margin, and the
output common mode came within 11 mV of vcm (det_ota_ac, ``signoff sim``, branch det-ota-gain, commit
03af950). detector_offset on the schematic fell from 39.9 to 0.28 uV per cycle at tt_1v20_27c and to 1.6 uV
at ss_1v08_85c, but read 13.8 uV at ff_1v32_85c and 38.5 uV at ss_1v08_0c, where the leak stayed at 1.9%.

It did not work in the detector. Both ends of the amplifier float in p1, so with 90 dB it ran to a rail in
every p1 and during the window reset, and the detector bench stopped with a time step too small at 3.54 us.
In p2 the folding node dropped, the PMOS booster drove its cascode gate to vdd and shut the cascode off, and
the booster could pull back only through its 0.5 uA load, so the amplifier stayed stuck for most of the
phase. Unity-gain feedback in p1 (transmission gates from each output to the input of its own side) and four
and three times the booster loads let the 32-cycle detector runs finish, but cut the gain at ss_1v08_0c to
59 dB, and detector_offset ran past the 30-minute limit at tt and ss_1v08_0c (branch det-reset, commit
22541e8, schematic). Drawn into the layout (branch det-draw, commit f5a0a35, DRC clean, LVS matched), the
first amplifier leaked less than 0.14% per cycle at tt and ss_1v08_85c after extraction, but read -359,
+566 and -168 uV per cycle at tt, ss_1v08_0c and ss_1v08_85c, nearly all of it the constant part of the
next entry, and its ff_1v32_85c run had not finished after 28 minutes. The cells stay as they were. A booster clamp or a p1 reset of the booster outputs would keep the small loads and the gain, and is
the next thing to try.

Constant offset from the integrator's swap nodes
------------------------------------------------

With the comparator drawn symmetric, the offset after the swap in detector_offset is mostly a constant
part, -410, +583, +77 and -418 uV per cycle at tt, ss_1v08_0c, ss_1v08_85c and ff_1v32_85c, with the leak at
the loop's level adding the rest (extracted, commit 59825c3, ``signoff sim``). We found its source at tt by
editing copies of the extracted netlist and rerunning the bench deck by hand. Removing the 97 extracted
capacitances that touch w1, w2, ai1 and ai2 took the constant part to +50 uV, while removing those on x, y or
the amplifier outputs left it between -270 and -310 uV. w2 carries 46 fF and w1 38 fF, mostly to ground.
Adding 8 fF from w1 to ground took the constant part to -31 uV at tt, +226 at ss_1v08_0c, +77 at
ss_1v08_85c and -136 at ff_1v32_85c, and 3 fF more on ai1 moved it by about 235 uV.

w1 and w2 lie after the input swap, between the swap and the p2 gates to x. When p2 falls, the p2 gates on
both sides of the swap open together, and the share of their channel charge that leaves through the top
plates, which are reset in p1, depends on the capacitance of each node. That charge is in the integrator's
frame, so it is not chopped. Opening the x gates 0.5 ns after the others, by a delayed p2 in the netlist
copy, took the constant part from -410 to -171 uV. About 50 uV per femtofarad of imbalance is far more than
a drawn pair can be held to, and device mismatch alone spreads the offset by 40 uV sigma (four samples at
tt). Meeting 5 uV per cycle needs the integrator to stop depending on these charges, for example with a
second chopper around the amplifier that keeps the swap nodes in its chopped frame, or with the top plates
released only after the integrator side has opened.

Noise, fifth attempt: a class-AB pull-up (not kept)
---------------------------------------------------

Following the fourth attempt, we gave the OTA's second stage a class-AB pull-up. A 60/0.3 um PMOS boost sits
beside each second-stage load, its gate coupled from the first-stage output through 1 pF that is reset to a
reference in p1, with 1 Mohm to that reference for a DC level. 6 pF sit between the outputs and Cc is 5 pF.
The boost supplies the rising side's current while the stage slews, which the class-A load could not. The
noise row was met at every corner, 93.8, 94.4, 94.4 and 97.5 uV at tt_1v20_27c, ss_1v08_0c, ss_1v08_85c and
ff_1v32_85c, for about 23 uA more supply current. Settling, gain, phase margin and the common-mode loop held
(schematic, ``signoff sim``, branch ota-class-ab-start, commit 6b82dda).

Two rows broke at ss_1v08_0c. The output common mode read 10.53 mV against 10 mV, still climbing over the
judged cycles, and ota_gain_swing kept only 0.02 dB at ss_1v08_85c. The front-end skew bench also read
12.2 ps at ss_1v08_85c at 0.9 V per side in the first version. There the boost gates lag the supply ramp and
pull both outputs up while the loads are still unbiased, so the common-mode loop is 80 to 130 mV from settled
at the first judged sample. Opening the boost sources until a bias-ready detector releases them, and a 10 uA
reference for the boost gates, which had drifted by 110 mV over 700 ns at 2 uA, brought that case to 9.1 ps.
The cells stay as they were. What is left is to hold the output common mode at ss_1v08_0c with the boost,
whose quiescent current follows the reference only loosely, for example with a replica that includes it.
