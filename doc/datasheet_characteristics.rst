.. Typed out by scripts/datasheet_table.py from spec/values.csv of the CI run of commit d01bd02 on two cores, 2026-12-26; do not edit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - least
     - typical (tt)
     - greatest
     - worst, where
     - from
   * - gain
     - at least 10
     - dB
     - 17.64
     - 18.11
     - 19.5
     - 17.64, ff_cold
     - transistors, folded extracted core
   * - gain_mismatch
     - at least 10
     - dB
     - 17.65
     - 
     - 18.5
     - 17.65, tt sample 24
     - transistors, folded extracted core
   * - noise_figure
     - at most 4.5
     - dB
     - 1.637
     - 2.147
     - 2.763
     - 2.763, ss_hot
     - transistors, folded extracted core
   * - noise_figure_stretch (stretch)
     - at most 3
     - dB
     - 2.147
     - 2.147
     - 2.147
     - 2.147, tt
     - transistors, folded extracted core
   * - s11
     - at most -7
     - dB
     - -17.94
     - -16.09
     - -14.42
     - -14.42, ss_hot
     - transistors, folded extracted core
   * - stability_k
     - at least 1
     - 
     - 34.11
     - 39.47
     - 42.1
     - 34.11, ss_cold
     - transistors, folded extracted core
   * - stability_delta
     - at most 1
     - 
     - 0.6525
     - 0.6799
     - 0.713
     - 0.713, ss_hot
     - transistors, folded extracted core
   * - iip3
     - at least -12
     - dBm
     - -7.006
     - -3.157
     - -1.512
     - -7.006, ss_cold
     - model, from block runs on the folded extracted core
   * - iip3_stretch (stretch)
     - at least -5
     - dBm
     - -3.157
     - -3.157
     - -3.157
     - -3.157, tt
     - model, from block runs on the folded extracted core
   * - model_gain_error
     - at least -0.5 and at most 0.5
     - dB
     - -0.0549
     - -0.0549
     - -0.0463
     - -0.0549, tt
     - model, from block runs on the folded extracted core
   * - detector_step
     - at least 15
     - mV
     - 47.4
     - 51.64
     - 66.01
     - 47.4, ff_cold
     - transistors, folded extracted core
   * - code0_bias
     - at least 0.1
     - mA
     - 0.6944
     - 0.7243
     - 0.7335
     - 0.6944, ss_cold
     - transistors, folded extracted core
   * - power
     - at most 15
     - mW
     - 7.042
     - 7.042
     - 7.042
     - 7.042, tt
     - transistors, folded extracted core
   * - function_typ
     - at least 10
     - dB
     - 17.84
     - 17.84
     - 17.84
     - 17.84, tt
     - transistors, folded extracted core
   * - function_corners
     - at least 10
     - dB
     - 17.38
     - 17.84
     - 19.2
     - 17.38, ff_cold
     - transistors, folded extracted core
   * - sequence_typ
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 0, tt
     - transistors, folded extracted core
   * - logic_bench
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 0, tt
     - RTL, Icarus
   * - logic_reset
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 0, tt
     - RTL, Icarus
   * - flow_violations
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 0, tt
     - sequencer layout, stock flow
   * - flow_slack_slow
     - at least 0
     - ns
     - 0.2745
     - 0.2745
     - 0.2745
     - 0.2745, tt
     - sequencer layout, stock flow
   * - flow_slack_fast
     - at least 0
     - ns
     - 0.1115
     - 0.1115
     - 0.1115
     - 0.1115, tt
     - sequencer layout, stock flow
