.. Typed out by scripts/datasheet_table.py from spec/values.csv of the CI run of commit 97435a0 on eight cores, 2026-12-25; do not edit.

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
     - 17.8
     - 18.28
     - 19.66
     - 17.8, ff_cold
     - transistors, folded extracted core
   * - gain_mismatch
     - at least 10
     - dB
     - 17.91
     - 
     - 18.58
     - 17.91, tt sample 17
     - transistors, folded extracted core
   * - noise_figure
     - at most 4.5
     - dB
     - 1.65
     - 2.16
     - 2.773
     - 2.773, ss_hot
     - transistors, folded extracted core
   * - noise_figure_stretch (stretch)
     - at most 3
     - dB
     - 2.16
     - 2.16
     - 2.16
     - 2.16, tt
     - transistors, folded extracted core
   * - s11
     - at most -7
     - dB
     - -17.97
     - -15.55
     - -13.63
     - -13.63, ss_hot
     - transistors, folded extracted core
   * - stability_k
     - at least 1
     - 
     - 23.62
     - 27.43
     - 29.16
     - 23.62, ss_cold
     - transistors, folded extracted core
   * - stability_delta
     - at most 1
     - 
     - 0.5687
     - 0.6002
     - 0.6387
     - 0.6387, ss_hot
     - transistors, folded extracted core
   * - iip3
     - at least -12
     - dBm
     - -5.041
     - -0.8448
     - 0.3947
     - -5.041, ss_cold
     - model, from block runs on the folded extracted core
   * - iip3_stretch (stretch)
     - at least -5
     - dBm
     - -0.8448
     - -0.8448
     - -0.8448
     - -0.8448, tt
     - model, from block runs on the folded extracted core
   * - model_gain_error
     - at least -0.5 and at most 0.5
     - dB
     - -0.0101
     - -0.0098
     - 0.0106
     - 0.0106, ss_cold
     - model, from block runs on the folded extracted core
   * - detector_step
     - at least 15
     - mV
     - 53.37
     - 58.67
     - 74.5
     - 53.37, ff_cold
     - transistors, folded extracted core
   * - code0_bias
     - at least 0.1
     - mA
     - 0.69
     - 0.7216
     - 0.7305
     - 0.69, ss_cold
     - transistors, folded extracted core
   * - power
     - at most 15
     - mW
     - 7.02
     - 7.02
     - 7.02
     - 7.02, tt
     - transistors, folded extracted core
   * - function_typ
     - at least 10
     - dB
     - 18.06
     - 18.06
     - 18.06
     - 18.06, tt
     - transistors, folded extracted core
   * - function_corners
     - at least 10
     - dB
     - 17.57
     - 18.06
     - 19.41
     - 17.57, ff_cold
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
