.. Typed out by scripts/datasheet_table.py from spec/values.csv of the CI run of commit c2db849 on two cores, 2026-12-26; do not edit.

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
     - 17.72
     - 18.21
     - 19.61
     - 17.72, ff_cold
     - transistors, folded extracted core
   * - gain_mismatch
     - at least 10
     - dB
     - 17.73
     - 
     - 18.58
     - 17.73, tt sample 17
     - transistors, folded extracted core
   * - noise_figure
     - at most 4.5
     - dB
     - 1.662
     - 2.174
     - 2.798
     - 2.798, ss_hot
     - transistors, folded extracted core
   * - noise_figure_stretch (stretch)
     - at most 3
     - dB
     - 2.174
     - 2.174
     - 2.174
     - 2.174, tt
     - transistors, folded extracted core
   * - s11
     - at most -7
     - dB
     - -17.66
     - -15.75
     - -14.07
     - -14.07, ss_hot
     - transistors, folded extracted core
   * - stability_k
     - at least 1
     - 
     - 23.82
     - 27.84
     - 29.58
     - 23.82, ss_cold
     - transistors, folded extracted core
   * - stability_delta
     - at most 1
     - 
     - 0.5697
     - 0.6003
     - 0.6377
     - 0.6377, ss_hot
     - transistors, folded extracted core
   * - iip3
     - at least -12
     - dBm
     - -4.688
     - -0.5539
     - 0.6448
     - -4.688, ss_cold
     - model, from block runs on the folded extracted core
   * - iip3_stretch (stretch)
     - at least -5
     - dBm
     - -0.5539
     - -0.5539
     - -0.5539
     - -0.5539, tt
     - model, from block runs on the folded extracted core
   * - model_gain_error
     - at least -0.5 and at most 0.5
     - dB
     - 0.02
     - 0.028
     - 0.0462
     - 0.0462, ss_cold
     - model, from block runs on the folded extracted core
   * - detector_step
     - at least 15
     - mV
     - 52.89
     - 58.11
     - 74.29
     - 52.89, ff_cold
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
     - 7.043
     - 7.043
     - 7.043
     - 7.043, tt
     - transistors, folded extracted core
   * - function_typ
     - at least 10
     - dB
     - 17.99
     - 17.99
     - 17.99
     - 17.99, tt
     - transistors, folded extracted core
   * - function_corners
     - at least 10
     - dB
     - 17.49
     - 17.99
     - 19.37
     - 17.49, ff_cold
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
