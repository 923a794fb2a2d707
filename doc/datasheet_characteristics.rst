.. Typed out by scripts/datasheet_table.py from spec/values.csv of the CI run of commit b1d7db6 on 2026-12-25; do not edit.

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
     - 17.13
     - 17.73
     - 18.97
     - 17.13, ff_cold
     - transistors, extracted core
   * - gain_mismatch
     - at least 10
     - dB
     - 17.47
     - 
     - 18.12
     - 17.47, tt sample 28
     - transistors, extracted core
   * - noise_figure
     - at most 4.5
     - dB
     - 1.566
     - 2.046
     - 2.621
     - 2.621, ss_hot
     - transistors, extracted core
   * - noise_figure_stretch (stretch)
     - at most 3
     - dB
     - 2.046
     - 2.046
     - 2.046
     - 2.046, tt
     - transistors, extracted core
   * - s11
     - at most -7
     - dB
     - -17.09
     - -15.59
     - -13.94
     - -13.94, ss_hot
     - transistors, extracted core
   * - stability_k
     - at least 1
     - 
     - 27.37
     - 30.76
     - 33.35
     - 27.37, ss_cold
     - transistors, extracted core
   * - stability_delta
     - at most 1
     - 
     - 0.5711
     - 0.6021
     - 0.6401
     - 0.6401, ss_hot
     - transistors, extracted core
   * - iip3
     - at least -12
     - dBm
     - -4.376
     - -0.3014
     - 1.165
     - -4.376, ss_cold
     - model, from block runs on the extracted core
   * - iip3_stretch (stretch)
     - at least -5
     - dBm
     - -0.3014
     - -0.3014
     - -0.3014
     - -0.3014, tt
     - model, from block runs on the extracted core
   * - model_gain_error
     - at least -0.5 and at most 0.5
     - dB
     - -0.01
     - -0.0097
     - 0.0096
     - -0.01, ff_cold
     - model, from block runs on the extracted core
   * - detector_step
     - at least 15
     - mV
     - 46.38
     - 51.97
     - 65.32
     - 46.38, ff_cold
     - transistors, extracted core
   * - code0_bias
     - at least 0.1
     - mA
     - 0.6901
     - 0.7217
     - 0.7305
     - 0.6901, ss_cold
     - transistors, extracted core
   * - power
     - at most 15
     - mW
     - 7.02
     - 7.02
     - 7.02
     - 7.02, tt
     - transistors, extracted core
   * - function_typ
     - at least 10
     - dB
     - 17.51
     - 17.51
     - 17.51
     - 17.51, tt
     - transistors, extracted core
   * - function_corners
     - at least 10
     - dB
     - 16.91
     - 17.51
     - 18.72
     - 16.91, ff_cold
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
