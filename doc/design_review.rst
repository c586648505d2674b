Design review
=============

The plan of titrim was reviewed twice by reading and hand calculation before the circuits were built.
This table keeps each finding with its failing case, its severity, what we changed and the check that
covers it. A check that is not built yet says so, and its item stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 10 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Detector offset after the PN swap moves the point where the trim settles
     - With 4096-cycle windows one trim step is 13.4 uV per cycle, so a 0.1 mV offset after the swap
       settles the loop 7.5 steps (0.075%) from the match.
     - Misses trim_residual
     - Offset after the swap budgeted at 5 uV per cycle. The detector swaps both ends of its integrating
       capacitors and its feedback capacitor with PN, so the amplifier, its switches and the feedback
       charge are all chopped.
     - A detector offset bench (extracted, zero ratio error, every corner and mismatch sample) feeding
       model_trim. Not built yet (pending ``detector_offset``).
   * - 2
     - Subtraction mismatch leaks the signal into the detector
     - With 100 fF units the mismatch of the 2 Vin and D Vref paths leaves 12.4 mV·cycle rms against a
       27 mV·cycle signal over 128 cycles.
     - Misses detector_sign by chance
     - 300 fF units (600 fF input, 300 fF residue and DAC capacitors per side), carried into the OTA load
       and power.
     - detector_sign with four mismatch samples at each corner and sign, and a mismatch draw of every
       detector unit in model_trim.
   * - 3
     - Detector and MDAC sample the input at different instants
     - 100 ps of skew at a 4.9 MHz full-scale input adds 24 to 30 mV·cycle over 128 cycles.
     - Misses detector_sign at normal input frequencies
     - The detector's input capacitors sit on the MDAC's sampled node (the bootstrap output) and are
       released by the same p1e edge.
     - A near-Nyquist whole-circuit case printing the detector's per-cycle input. Not built yet (pending
       ``nyquist_case``).
   * - 4
     - PN not balanced over short windows, and periodic
     - A 7-bit LFSR padded to 128 chips has 32-chip imbalances up to 8, which turns a 10 mV offset into
       80 mV·cycle.
     - A product mode fails
     - The first 16 chips of each 32-cycle block come from a 15-bit LFSR and the next 16 are their
       complements, so every aligned block holds 16 of each and the period is 32 x 32767 cycles.
     - ctrl_bench checks every aligned block at each win_sel and that PN does not repeat within 4096
       cycles. The detector row detector_short_window runs a 32-cycle window with 10 mV ahead of the
       swap, and it is missed by the offset after the swap of finding 15.
   * - 5
     - An input beyond full scale corrupts the trim
     - A +3 dB echo clips the residue at 1.08 V by 0.4 V, 16 times the feedback step.
     - Ultrasound overload is routine
     - Two more comparators flag an input beyond full scale (port ovr), and a guard interval with any
       flagged cycle adds nothing to the count.
     - ctrl_bench runs over-range and idle windows, model_trim runs over-range bursts, and the whole
       circuit's over-range window (``make cases``) holds the code with 10 flagged cycles.
   * - 6
     - Noise budget left out the summing-node parasitic and the second stage
     - kT(C1 + C2 + Cp) gives 78 uV at ff_1v32_85c, and the second stage adds about kT/CL.
     - Misses noise
     - Sampling 78 uV, amplify phase at most 62 uV, Cc near 4 pF.
     - The noise row at every corner. It is missed by the first circuit (see ``signoff/pending``).
   * - 7
     - Settling budget assumed one pole, and the static split exceeded 0.05%
     - At 60 degrees the ringing alone takes 31 ns to reach 0.01%.
     - Misses settle
     - Phase margin target 70 degrees, OTA gain target 82 dB.
     - settle, ota_gain and ota_pm at every corner.
   * - 8
     - model_agree with a free-running model passes or fails by chance
     - One differing decision moves the integrator by two feedback steps.
     - Locked row cannot be verified
     - The model's feedback follows the decisions of the extracted run.
     - model_agree, which prints apart the first cycle at which the model's own comparator would differ.
   * - 9
     - CPU estimates were low
     - About 28 s per whole-circuit cycle with about 1,400 transistors.
     - CI aim missed
     - Estimates raised, detector samples held at four per corner and sign.
     - The CI wall time that ``.ci/run`` prints.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 10 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Over-range comparators at exactly full scale stop the trim on a full-scale sine
     - A threshold 15 mV low trips on about 7% of the samples of a 0.6 V peak sine, so every window is
       skipped and the starting error stays.
     - Trim never converges on some chips
     - The over-range thresholds sit at 625 mV, 25 mV beyond full scale, with an offset sigma budget of
       6 mV.
     - comp_offset prints both over-range offsets, held by the rows ovr_offset_hi and ovr_offset_lo.
       model_trim takes both from comp_offset at each corner.
   * - 2
     - With S = PN at D = 0 some inputs reverse the trim direction
     - 30% of cycles at 0.55 V and 70% at 0.10 V give a demodulated mean of +0.055 delta, the opposite sign
       to the one the logic expects.
     - Trim runs to the wrong end
     - S is held at +1 when D = 0 (titrim_swap), so that cycle's error is multiplied by PN in the detector
       and averages out.
     - The detector stimulus follows the same rule, and model_trim has a pulsed-input case.
   * - 3
     - The trim row never sees the detector's mismatch offset after the swap
     - 100 uV left after the swap settles the loop 7.5 steps from the match while detector_sign still
       passes.
     - Misses trim_residual on chips
     - Measure that offset on the extracted detector with mismatch and give model_trim the worst value.
     - Not built yet (pending ``detector_offset``).
   * - 4
     - Stepping every window makes the settled code wander
     - Near the match one 4096-cycle window's count is barely one sigma above its noise, yet the code
       always moves.
     - Misses trim_residual over time
     - The logic accumulates the signed count over windows and steps when it reaches 1, 1, 2 or 32 for
       windows of 32, 128, 1024 or 4096 cycles, then clears it.
     - ctrl_bench checks the accumulation at each window length. model_trim prints the worst residual over
       every window after conversion 400,000 with eight seeds and both starts.
   * - 5
     - The gain allowed at the swing limits breaks the static gain budget unseen
     - An OTA with 82 dB at mid-output and 66 dB near 0.3 V per side gives 0.11% gain error at full scale.
     - Misses DNL
     - The OTA must keep 80 dB out to 0.3 V per side at every corner.
     - ota_ac prints the lowest gain over that swing, held by the row ota_gain_swing.

Review of the first circuit
---------------------------

The first circuit was read against the specification and the plan, with short runs of its noise and AC
benches, switch-resistance sweeps and a behavioural model of the trim loop. The changed front end was then
reviewed once more. Findings 10 to 21 continue the numbering of the plan's own review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 10 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The detector sampled the input later than C1 and C2
     - Its own 470 ohm, transmission gate and top-plate switch to vrefn gave 0.47 ns of skew at tt, and the
       whole circuit stepped from code 32 away from the match.
     - Misses main_window and detector_sign
     - Scaled-copy front end. Every capacitor group has its own bootstrapped switch (``titrim_bootstrap``
       with a ``scale`` parameter), every top plate is released to vcm by NMOS switches whose gates
       ``titrim_booster`` lifts to about vcm + vdd, and the OTA is off the summing nodes in p1.
     - The rows frontend_skew, frontend_skew_levels and frontend_skew_mismatch (bench frontend_skew), and
       main_window. With the detector's bootstraps at scale 0.79, centred on its extracted layout, the skew
       rows read within 10 ps at every corner and level and in the mismatch samples. The near-Nyquist
       whole-circuit window (``make cases`` on the detector's schematic) steps toward the match, with the
       detector's per-cycle input at most 0.18 of its feedback step.
   * - 11
     - The MDAC's own tracking lag followed the input level
     - The transmission gates after the shared bootstrap gave 0.1 to 1.65 ns of lag at ss_1v08_0c.
     - Part of the main_run miss at ss_1v08_0c
     - The per-capacitor bootstrapped switches of finding 10.
     - main_run at every corner, frontend_skew_levels at 0.3 and 0.9 V per side, and the crossings runs.
   * - 12
     - The OTA added its noise to the sample, and the noise bench did not show it
     - With the OTA holding the summing nodes in p1, a p1 ``.noise`` gave 95 to 104 uV of sampled noise
       against 74 to 78 uV of kT/C, while the bench added the kT/C formula.
     - The noise row read low
     - The OTA is reset by shorting its outputs and first-stage outputs, off the summing nodes. The noise
       bench simulates the sampled charge in the p1 configuration and the amplify phase in p2.
     - noise at every corner, at 85 C.
   * - 13
     - The common-mode loop refreshed a fifth of its error per cycle at ss
     - The CMFB's 0.5 um NMOS switches near 0.55 V measured 100 kohm to 2.7 Mohm at ss.
     - Misses settle and main_run at ss
     - Transmission gates on every CMFB switch and a common-mode reference from a replica of the folding
       node.
     - settle, main_run and cmfb_pm at every corner, and the project row out_cm (bench settle).
   * - 14
     - The OTA's loads set its gain at the swing ends and doubled its noise
     - The second-stage PMOS load left saturation at 0.923 V at ss_1v08_85c (73.6 dB), and the
       common-mode-steered folding sources added their gm to the noise.
     - Misses ota_gain_swing and noise
     - Wider second-stage loads, degenerated fixed folding sources, cascode compensation.
     - ota_gain_swing, noise, power and settle.
   * - 15
     - Charge of the detector's switches after the PN swap
     - The p2 switches between the swap and the integrating capacitors inject about 0.27 fC each, and 3%
       mismatch is about 50 uV per cycle against the 5 uV budget.
     - Misses trim_residual
     - Measure it on the extracted detector. The feedback charge now follows PN, so it is chopped with the
       signal.
     - The rows detector_offset and detector_offset_mismatch of ``signoff/titrim_detector.toml`` (bench
       detector_offset, extracted, every corner and four samples), read by model_trim. Still missed by
       hundreds of uV per cycle, set by the integrator's leak through its 49 dB amplifier (pending).
   * - 16
     - The trim logic steps on too little evidence
     - With a threshold of 4 at 4096-cycle windows the settled code wanders two steps.
     - trim_residual met only at the edge
     - A threshold of 32 at 4096-cycle windows, chosen from the model's worst residual.
     - model/threshold_study.py, which gives the smallest worst residual at 32 (doc/model.rst), and model_trim.
   * - 17
     - The first PN block after reset is not balanced
     - pn resets to 1 and half[0] to 0, so cycles 0 and 16 both send a 1 and the first block holds 17 ones.
     - A product mode fails after reset
     - half[0] resets to 1, so cycle 16 sends a 0.
     - ctrl_bench checks every 32-cycle block of the first window after reset at each win_sel.
   * - 18
     - One over-range cycle skips a 4096-cycle window
     - Overload bursts every few thousand cycles skip almost every window.
     - Trim stalls under echo overloads
     - Over-range and activity are judged per 128-cycle guard interval, and the code still moves at
       most one step per window.
     - ctrl_bench's over-range case, with bursts of 3 cycles in every 4096-cycle window, the over-range
       bursts of model_trim, and the whole-circuit over-range window (``make cases``), which holds the code.
   * - 19
     - Measurements that pass when they cannot measure
     - settle compared each residue only with its own later value, and ota_ac started its lowest gain at
       1000 dB.
     - A locked row can pass on a broken circuit
     - settle holds each final value to 2 Vin - D Vref (``benches/settle.py``), ota_ac reports a failing
       gain unless all six swing points were measured, the vote count and the skew are tested scripts
       (``benches/detector_sign.py``, ``benches/frontend_skew.py``), and the comparator offset search has
       a known-answer case.
     - The tests in ``tests/``, each through the script's ``main()`` with a known answer, worst values in
       both orders and a missing or garbled input.
   * - 20
     - The detector bench assumed the sampling instant
     - It fed a residue computed for a fixed 0.9 ns lag.
     - The detector row judged the bench, not the circuit
     - The residue is built inside the deck from the charge the detector's own capacitors hold after the
       release, with the detector's bootstrapped and release switches in the deck.
     - detector_sign, still missed by the offset after the PN swap of finding 15 (pending), and the skew
       rows of finding 10, now met.
   * - 21
     - CI cost more than a 2-core machine can run in time
     - The first CI took about 300 CPU-minutes.
     - CI would stop landing
     - KLU with reltol 1e-3 in the whole-circuit, comparator and skew benches (whole_run, comp_offset and
       frontend_skew checked against their figures at reltol 1e-4; whole_window's check did not finish),
       phase sources in place of the clock generator in the detector bench, fewer cycles in the skew
       bench, a truncation tolerance (trtol) of 20 in the detector bench and
       KLU in the start-up bench, each checked against its own figures, and the logic flow on two threads.
     - ``.ci/run`` prints each bench's CPU time and the total: 194 CPU-minutes in the run of commit
       7e187a1, 214 in that of 5bc21f9, 202.6 in that of 3b11ee6, 199.3 in that of 333a5aa, 176.3 in
       that of df49987 and 142.4 in that of a58b161, so the margin depends on the machine's load. The 40
       detector runs on the extracted layout take 48 to 85 of them.
   * - 22
     - Whole-circuit benches simulated the detector's schematic
     - Once extracted, the window from code 96 steps to 97.
     - main_window missed
     - The fixture includes ``titrim``, which the configuration no longer lists.
     - whole_window, still missed (pending ``main_window``).
