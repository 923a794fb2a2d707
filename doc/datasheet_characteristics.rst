.. Typed out by scripts/datasheet_table.py from spec/values.csv of the CI run of commit 0c4fb23 on 2026-12-24; do not edit.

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
     - 17.34
     - 17.99
     - 19.2
     - 17.34, ff_cold
     - transistors, extracted core
   * - gain_mismatch
     - at least 10
     - dB
     - 17.74
     - 
     - 18.39
     - 17.74, tt sample 21
     - transistors, extracted core
   * - noise_figure
     - at most 4.5
     - dB
     - 1.494
     - 1.942
     - 2.458
     - 2.458, ss_hot
     - transistors, extracted core
   * - noise_figure_stretch (stretch)
     - at most 3
     - dB
     - 1.942
     - 1.942
     - 1.942
     - 1.942, tt
     - transistors, extracted core
   * - s11
     - at most -7
     - dB
     - -17.99
     - -16.13
     - -14.2
     - -14.2, ss_hot
     - transistors, extracted core
   * - stability_k
     - at least 1
     - 
     - 26.7
     - 29.93
     - 32.62
     - 26.7, ss_cold
     - transistors, extracted core
   * - stability_delta
     - at most 1
     - 
     - 0.5709
     - 0.6019
     - 0.64
     - 0.64, ss_hot
     - transistors, extracted core
   * - iip3
     - at least -12
     - dBm
     - -7.358
     - -6.877
     - -6.597
     - -7.358, ss_cold
     - model, from block runs on the extracted core
   * - iip3_stretch (stretch)
     - at least -5
     - dBm
     - -6.877
     - -6.877
     - -6.877
     - -6.877, tt
     - model, from block runs on the extracted core
   * - model_gain_error
     - at least -0.5 and at most 0.5
     - dB
     - -0.0121
     - -0.0115
     - -0.0107
     - -0.0121, ss_hot
     - model, from block runs on the extracted core
   * - detector_step
     - at least 15
     - mV
     - 47.26
     - 53
     - 65.51
     - 47.26, ff_cold
     - transistors, extracted core
   * - code0_bias
     - at least 0.1
     - mA
     - 0.7024
     - 0.7313
     - 0.7363
     - 0.7024, ss_cold
     - transistors, extracted core
   * - power
     - at most 15
     - mW
     - 7.106
     - 7.106
     - 7.106
     - 7.106, tt
     - transistors, extracted core
   * - function_typ
     - at least 10
     - dB
     - 17.77
     - 17.77
     - 17.77
     - 17.77, tt
     - transistors, extracted core
   * - function_corners
     - at least 10
     - dB
     - 17.11
     - 17.77
     - 18.96
     - 17.11, ff_cold
     - transistors, extracted core
   * - sequence_typ
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 0, tt
     - transistors, extracted core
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
