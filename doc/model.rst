Trim loop model
===============

The model in ``model/titrim_model.py`` follows the stage one conversion at a time, in numpy, so that we can
run the background trim over a million conversions and many parts, which no transistor run can do. It is
vectorised over parts and start errors, and only the detector's integrator is stepped cycle by cycle.

How the model works
-------------------

In each conversion the stage samples the input with the noise that the noise bench gives for its sample,
the sub-ADC compares that sample with its two thresholds, the swap bit is
S = PN·D for D = ±1 and +1 for D = 0, and the residue follows the exact flip-around ratio. With S = +1, C2
is in feedback and the residue is (1 + C1/C2)·Vin - (C1/C2)·D·Vref, which is 2·Vin - D·Vref +
δ·(Vin - D·Vref) to first order. The OTA's finite loop gain and its settling scale the residue, the
output clips at the specification's swing, and the amplify phase adds its own noise at twice its
input-referred value.

The detector takes its own sample of the input, later than C1 and C2 by the measured skew, and forms
Vres - 2·Vin + D·Vref on its 300 fF units, each with its own mismatch draw (1% over the square root of
the area in um2). Its kT/C noise, an offset ahead of the PN swap and an offset after it are added, and
the integrator input is PN times the first three plus the fourth. The integrator is reset at every
interval start, its first feedback is forced positive, and it leaks the share of its state in each cycle
that the offset bench measures. Its comparator decides at the threshold that the same bench sees, so the
model's loop holds its integrator where the drawn detector's does, and the leak acts at that level. The
offset after the swap that the model adds is therefore the constant part of the bench's figure, without
the leak at the bench's level. The feedback step counts the flying capacitor and the charge that its
plates' wiring capacitance to ground carries, since both empty into the top plates.

The logic follows ``rtl/titrim_ctrl.sv``. PN comes from the same LFSR and half-block registers, balanced
from reset. Each 128-cycle guard interval (the whole window for 32 and 128 cycles) adds 1 plus the sum
of its decisions to the accumulator, unless it had an over-range cycle or fewer than a quarter of its
cycles with D ≠ 0. At the end of a window the accumulator is tested against the threshold, and a new
code takes effect two cycles into the next window. The model reads ``GuardCycles`` and the four
``Threshold`` localparams from the RTL and stops if any is missing.

Every parameter comes from a run at the corner of the bench:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - C1, C2, trim units, bridge capacitor, detector units
     - The corner's netlist, valued by a one-point AC run of each cap_cmim size at that corner
   * - Bridge node wiring, detector top-plate and flying-capacitor wiring
     - The netlist's estimated wire load and the detector's extracted capacitances
   * - OTA gain, feedback factor, settling
     - ``ota_ac`` (DC gain, beta·GBW over the open-loop unity-gain frequency)
   * - Comparator thresholds and over-range thresholds
     - ``comp_offset``
   * - Noise of the stage's sample and of its amplify phase, input-referred
     - ``noise`` (the worse of its two amplify-phase cases)
   * - Sampling skew of the detector against C1 and C2
     - ``frontend_skew`` with a 4.9 MHz full-scale sine
   * - Detector loop gain, which scales the integrator's gain
     - ``det_ota_ac``
   * - Detector offsets after and ahead of the PN swap with their signs, the integrator's leak per cycle and
       the comparator's threshold
     - ``detector_offset`` and its measurement script

Two values are not simulated. The comparators' noise is taken as 1 mV rms, since ngspice devices are
silent in a transient, and the output clips at the 0.7 V differential swing of the specification's budget.

Benches
-------

``model_trim`` runs the blocks above and then the model. Its main case has eight seeds, each with its own
sine frequency between 0.41 and 4.9 MHz, and both start errors (+0.5% and -0.5% at code 64, moved by a
random part of a step so that the match falls between codes). It prints the worst and median ratio error
over every 4096-cycle window that ends after conversion 400,000, up to 1,200,128 conversions, and the
conversions until every case first reaches 0.02% (the run's length when one never does). The special
cases use four seeds:

.. list-table::
   :header-rows: 1

   * - Case
     - Input
     - Figure
   * - Pulsed input
     - 3 of every 10 cycles at 0.55 V, the others at 0.10 V, from the match
     - ``pulsed_residual_pct``, ``pulsed_code_excursion``
   * - Over-range bursts
     - 4 cycles at 0.8 V every 3000 cycles on the full-scale sine
     - ``overrange_residual_pct``, ``overrange_conversions_to_target``
   * - Slow drift
     - 0.05% per 400,000 conversions from conversion 400,000 on
     - ``drift_residual_pct``
   * - Idle input
     - 0 V from a 0.5% start
     - ``idle_code_steps``

``model_agree`` runs the detector bench ``benches/detector.sp``, which also saves the detector's inputs,
on the extracted detector over one 128-cycle window. The model is given the run's held input, D,
PN and window reset, and its feedback follows the run's decisions, so one differing decision cannot move
it by two steps. Both integrators are read 1 ns before p2 ends, while the amplifier drives them. It prints
the largest gap as a share of the extracted integrator's peak, and apart from it the first cycle at which
the model's own comparator would decide otherwise. ``doc/plots/plot_model_agree.py`` draws both curves from
the run's ``model_agree_curves.txt``.

Results at typical
------------------

The figures below are from ``signoff sim signoff/titrim.toml model_trim --corner tt_1v20_27c`` on a copy of
commit 162f347 to which the guard-interval RTL and the detector offset bench (``benches/detector_offset.sp``
and ``.py``, not yet on main) were added. They come from the model, with schematic block runs and the
extracted detector. The block runs gave 87.9 dB of OTA gain, a skew of +21.5 ps, a loop gain of 34.6 dB for
the detector integrator, a feedback step of 74 mV at the residue scale, and detector offsets of -8975 uV
ahead of the swap and -1057 uV per cycle after it. The offset after the swap is 79 trim steps, so the code
runs to its end and every trim row but the range and the idle case is missed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trim_step_pct, trim_range_pct
     - 0.0100, 0.636
   * - residual_pct, residual_median_pct
     - 0.793, 0.435
   * - conversions_to_target
     - 1,200,128 (never)
   * - pulsed_residual_pct, pulsed_code_excursion
     - 0.638, 64
   * - overrange_residual_pct
     - 0.791
   * - drift_residual_pct
     - 0.788
   * - idle_code_steps
     - 0
   * - CPU, block runs and model
     - 160 s

At ss_1v08_0c the same bench on the same copy took 952 CPU seconds, about 14 minutes of them in the
detector offset run, against the 5 minutes planned for a model bench. It read 1.14% there, with -1662 uV per
cycle after the swap and a skew of +33.8 ps.

Step threshold
--------------

We chose the threshold of 4096-cycle windows with ``model/threshold_study.py``, on the block figures of
that run, with 16 seeds and both starts. The detector's offset after the swap and its loop gain were
replaced by hand to show the loop with a detector that meets its budget:

.. list-table:: Worst residual (%) and conversions to 0.02%, by threshold
   :header-rows: 1

   * - Detector
     - 4
     - 8
     - 16
     - 32
   * - As measured (-1057 uV, 34.6 dB)
     - 0.797, never
     - 0.795, never
     - 0.787, never
     - 0.781, never
   * - 0 uV, 34.6 dB
     - 0.068, 884,736
     - 0.061, never
     - 0.058, never
     - 0.048, never
   * - 0 uV, 60 dB
     - 0.029, 204,800
     - 0.026, 208,896
     - 0.019, 225,280
     - 0.013, 270,336
   * - 0 uV, 80 dB
     - 0.028, 204,800
     - 0.028, 204,800
     - 0.019, 212,992
     - 0.013, 270,336
   * - +5 uV, 80 dB
     - 0.036, 204,800
     - 0.026, 208,896
     - 0.020, 225,280
     - 0.015, 278,528
   * - -5 uV, 80 dB
     - 0.031, 204,800
     - 0.028, 204,800
     - 0.023, 221,184
     - 0.016, 270,336

A threshold of 32 gives the smallest worst residual in every row and still reaches 0.02% within 280,000
conversions. Near the match each 128-cycle interval counts ±1, so the threshold is a number of interval
votes, and the size of the feedback step hardly matters.

After the offset, the leak is the larger problem of the present detector. With the integrator losing 1.8%
of its state in each cycle, the forced first feedback leaves the integrator just above zero after a
near-zero input, so intervals near the match tend to count +1 whatever the ratio error. The loop then stops
0.05% or more from the match even with no offset after the swap, and needs about 60 dB of loop gain to
recover.

Model against the extracted detector
------------------------------------

The ``model_agree`` run at tt_1v20_27c on a copy of commit 0cb606e with the same additions (``signoff sim``,
model against the extracted detector) reads 32.0% against the row's 10%, and the model's own comparator
would first decide otherwise in cycle 3. The plot below shows both integrators and their gap.

.. image:: plots/model_agree_tt.png

The extracted detector differs from the model in three ways. Its feedback step reads 82 mV at the residue
scale in the offset bench, against the 74 mV that the netlist's capacitors give. A least-squares fit of the
window's steps gives a leak of about 4% per cycle, against 1.8% from the loop gain. Its comparator decides
at about -72 mV of the integrator as read at the end of p2, so the loop holds the integrator near -77 mV,
where the leak adds a drift of its own.

The model now takes the leak and the comparator's threshold from the offset bench, and the offset after
the swap without the leak at the bench's level. In the sign-off run of ``.ci/run`` on commit 3b11ee6 it
read 27.85% at tt_1v20_27c. Its steps still follow the leak closely: with the same run's figures, a leak of
1% or 3% instead of the measured 2.1% gives 69% or 15%, so the agreement can only be judged once the
leak is far smaller. In the same run model_trim read a worst residual of 0.53% at ss_1v08_0c, 0.67% at
ss_1v08_85c, 0.85% at tt_1v20_27c and 1.14% at ff_1v32_85c, and no case reached 0.02%.
