# Naikor

Naikor is a 1.9 GHz low-noise amplifier on IHP SG13G2, the receive input of a wireless
microcontroller. It runs from 1.08 to 1.32 V over -40 to 125 C. The amplifier is an inductively
degenerated cascode (M1, M2) with a tuned load, a gain-setting shunt and a source follower into the
mixer. A 3-bit code sets M1's bias current, and a test mode drives a peak detector onto the chip's
analog test pin, so that a DC meter can screen the gain from the step between code 0 and code 7.

```
                                   vdd
                                    |
                              Ld || shunt
                                    |                 naikor_follower
 rf_in --[10 pF board]-- Lg -- g1 [ M1, M2 ] d2 ------[ AC-coupled ]------+---> rf_out
                                |   naikor_core          ^ vbf            |
                                Ls      ^ vb1  ^ vb2     |                v
                                |       |      |         |        naikor_detector --> test_pin
                               vss      |  naikor_cascode_bias    ^ vbd  ^ test_en, test_clear
                                        |      ^ irep    |        |
 iref, code[2:0], test_en ---> naikor_bias_dac ----------+--------+
```

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | RF input on the board side of Lg, behind the board's 10 pF DC block |
| rf_out | output | to the mixer input |
| iref | input | 10 uA reference current, drawn out of the pin |
| code0, code1, code2 | input | bias code, M1 current I4 (1 + code) / 5, code 4 for normal use |
| test_en | input | test mode: detector biased and switched onto test_pin |
| test_clear | input | discharges the detector's hold node and test_pin at test entry |
| test_pin | analog | the chip's analog test pin, read by the tester's DC meter |

## Results at typical

The figures come from the sign-off run in CI (`signoff run signoff/naikor.toml` in `.ci/run`, on
a clean clone of commit cce5d22, 2026-12-24), at tt (1.2 V, 25 C, code 4) on the schematic,
with the inductors as lumped models and no layout extracted. The two-tone intercept is from
`make twotone CORNER=tt` on the same day, and the locked intercept row waits for the
real-number model.

| figure | at tt | limit | status |
|---|---|---|---|
| gain, half the source EMF to the mixer input | 18.05 dB | at least 10 dB | met |
| gain, worst of 30 mismatch samples | 17.72 dB | at least 10 dB | met |
| noise figure at 1.9 GHz | 1.85 dB | at most 4.5 dB, stretch 3 dB | met |
| largest S11, 1.85 to 1.95 GHz | -17.9 dB | at most -7 dB | met |
| smallest Rollett K, 0.1 to 10 GHz | 25.0 | at least 1 | met |
| largest abs(Delta), 0.1 to 10 GHz | 0.61 | at most 1 | met |
| M1 current at code 0 | 0.728 mA | at least 0.1 mA | met |
| detector step, code 7 less code 0 | 57.0 mV | at least 15 mV | met |
| supply power, normal mode | 7.09 mW | at most 15 mW | met |
| whole circuit from a supply ramp, transient gain | 17.86 dB | at least 10 dB | met |
| IIP3, two-tone transient at -30 dBm a tone | -1.07 dBm | at least -12 dBm, stretch -5 dBm | pending: the row is read from the model, not built yet |
| model gain error, sequence, logic and flow rows | not built | | pending |

![Gain and noise figure at tt](doc/plots/gain_nf_tt.png)
![S-parameters at tt](doc/plots/sparam_tt.png)

The curves are from `make plots CORNER=tt` (the `ac`, `noise` and `sparam` benches with their
sweeps widened), run on 2026-12-24.

The figures at every locked corner, the sizing sweeps, the two-tone run and the crossing with
fast transistors and wcs passives are in doc/design_notes.rst. The review's findings and what covers
each are in doc/design_review.rst, and each design failure met on the way has a note in
doc/failures/.

## Set-up and use

Two commands, from the project's root on a fresh machine:

    bash .ci/run     # installs what it uses, runs the tests, builds every netlist and signs off
    make test        # installs the Python packages and runs the calculator tests

The sign-off needs `signoff`, the project's sign-off command, on PATH, with ngspice, xschem and the
IHP SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off.
This release ends in SIGNOFF OPEN, because the rows in signoff/pending are not met or not built
yet. CI prints that list after the run.

While working, one bench runs at one locked corner with `make sim BENCH=ac CORNER=tt`, which
calls `signoff sim`. A deck that sign-off doesn't list, or a crossing such as ff_cold_wcs, runs
with `make block BENCH=benches/ac.sp CORNER=ff_cold_wcs`. `make sweep-m1`, `make sweep-w2` and
`make twotone CORNER=tt` repeat the runs of the design notes.

| folder | contents |
|---|---|
| xschem | the five leaf cells, netlisted by `make netlist` |
| spice | the top level `naikor` and the lossy inductor |
| benches | ngspice decks, one per group of rows, and their bench-side models |
| naikor_rf | noise figure, IIP3 and S-parameter calculators (numpy, scikit-rf) |
| scripts | block runs, sweeps, plots and the generator of the bias schematics |
| signoff | the sign-off configuration, the project's copy of the limits and the pending list |
| tests | calculator tests, their cases and the planted circuit fault |
