.. Written by doc/results_table.py from the sign-off run of .ci/run in a fresh clone of commit a58b161; run it again rather than editing this file.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Bench
     - Status
   * - settle
     - at most 0.01 %
     - 0.002312 %
     - ff_1v32_85c
     - schematic
     - settle
     - met on the schematic
   * - ota_gain
     - at least 80 dB
     - 81.814 dB
     - ff_1v32_85c
     - schematic
     - ota_ac
     - met on the schematic
   * - ota_pm
     - at least 60 deg
     - 80.333 deg
     - ff_1v32_85c
     - schematic
     - ota_ac
     - met on the schematic
   * - comp_offset_hi
     - at most 15 mV
     - 5.9307 mV
     - tt_1v20_27c, sigma of 30 samples
     - schematic
     - comp_offset
     - met on the schematic
   * - comp_offset_lo
     - at most 15 mV
     - 7.9922 mV
     - tt_1v20_27c, sigma of 30 samples
     - schematic
     - comp_offset
     - met on the schematic
   * - detector_sign
     - at least 1
     - 0
     - tt_1v20_27c det_offset_mv=10 ratio_steps=16 sample 1
     - schematic, detector extracted
     - detector
     - missed on the schematic
   * - noise
     - at most 100 uV
     - 121.05 uV
     - ss_1v08_0c temp=85
     - schematic
     - noise
     - missed on the schematic
   * - trim_residual
     - at most 0.02 %
     - 1.1413 %
     - ff_1v32_85c
     - model, block runs with the extracted detector
     - model_trim
     - missed on the schematic
   * - trim_residual_stretch (stretch)
     - at most 0.01 %
     - 1.1413 %
     - ff_1v32_85c
     - model, block runs with the extracted detector
     - model_trim
     - missed on the schematic (stretch)
   * - power
     - at most 2.4 mW
     - 1.8501 mW
     - tt_1v20_27c trim_start=96
     - schematic, detector extracted
     - whole_window
     - met on the schematic
   * - model_agree
     - at most 10 %
     - 27.85 %
     - tt_1v20_27c
     - model against the extracted detector
     - model_agree
     - missed on the schematic
   * - main_window
     - 1
     - 0
     - tt_1v20_27c trim_start=96
     - schematic, detector extracted
     - whole_window
     - missed on the schematic
   * - main_run
     - at most 1.2 mV
     - 0.59404 mV
     - ff_1v32_85c
     - schematic, detector extracted
     - whole_run
     - met on the schematic
   * - cmfb_pm
     - at least 45 deg
     - 71.38 deg
     - ff_1v32_85c
     - schematic
     - cmfb_ac
     - met on the schematic
   * - det_ota_pm
     - at least 60 deg
     - 73.043 deg
     - ss_1v08_0c
     - schematic
     - det_ota_ac
     - met on the schematic
   * - logic_bench
     - at most 0
     - 0
     - tt_1v20_27c
     - RTL in Icarus
     - ctrl_bench
     - met
   * - logic_reset
     - at most 0
     - 0
     - tt_1v20_27c
     - RTL in Icarus
     - ctrl_bench
     - met
   * - logic_route
     - at most 0
     - 0
     - tt_1v20_27c
     - routed logic, OpenROAD
     - ctrl_flow
     - met
   * - logic_slack
     - at least 0 ns
     - 0.0494 ns
     - tt_1v20_27c
     - routed logic, OpenROAD
     - ctrl_flow
     - met
   * - ota_gain_swing
     - at least 80 dB
     - 80.189 dB
     - ss_1v08_85c
     - schematic
     - ota_ac
     - met on the schematic
   * - ovr_offset_hi
     - at most 6 mV
     - 3.8976 mV
     - tt_1v20_27c, sigma of 30 samples
     - schematic
     - comp_offset
     - met on the schematic
   * - ovr_offset_lo
     - at most 6 mV
     - 3.4379 mV
     - tt_1v20_27c, sigma of 30 samples
     - schematic
     - comp_offset
     - met on the schematic
   * - out_cm
     - at most 10 mV
     - 7.106 mV
     - ff_1v32_85c
     - schematic
     - settle
     - met on the schematic
   * - startup
     - at most 3
     - 2
     - ss_1v08_0c
     - schematic
     - startup
     - met on the schematic
   * - frontend_skew
     - at most 10 ps
     - 6.5018 ps
     - ss_1v08_85c amplitude=0.3 level=0.6
     - schematic, detector extracted
     - frontend_skew
     - met on the schematic
   * - frontend_skew_levels
     - at most 10 ps
     - 9.6179 ps
     - ss_1v08_85c amplitude=0.05 level=0.3
     - schematic, detector extracted
     - frontend_skew
     - met on the schematic
   * - frontend_skew_mismatch
     - at most 10 ps
     - 6.5681 ps
     - tt_1v20_27c amplitude=0.3 level=0.6 sample 4
     - schematic, detector extracted
     - frontend_skew
     - met on the schematic
   * - detector_short_window
     - at least 1
     - 0
     - tt_1v20_27c det_offset_mv=10 ratio_steps=32 window=32
     - schematic, detector extracted
     - detector
     - missed on the schematic
   * - trim_range
     - at least 0.5 %
     - 0.63512 %
     - ff_1v32_85c
     - model, netlist capacitors
     - model_range
     - met on the schematic
   * - trim_conversions
     - at most 400000
     - 1.2001e+06
     - tt_1v20_27c
     - model, block runs with the extracted detector
     - model_trim
     - missed on the schematic
   * - trim_drift
     - at most 0.02 %
     - 1.2384 %
     - ff_1v32_85c
     - model, block runs with the extracted detector
     - model_trim
     - missed on the schematic
   * - trim_idle
     - at most 0
     - 0
     - tt_1v20_27c
     - model, block runs with the extracted detector
     - model_trim
     - met on the schematic
