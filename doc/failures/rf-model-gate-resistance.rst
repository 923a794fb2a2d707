Noise figure hidden by the plain MOS model
==========================================

M1, M2 and the follower's MF were first drawn with the plain sg13_lv_nmos symbol, which
netlists rfmode=0. That model has no gate resistance, so the first landing showed 1.85 dB at
tt. On the kit's RF model (sg13_lv_rf_nmos, rfmode=1) every instance carries rgo = 40 ohm of
gate resistance plus its poly, whatever its finger count. With M1, M2 and MF each one
instance, the noise figure was 5.04 dB at tt, against 4.5 dB (a run of the ``noise`` deck
with the three devices switched to rfmode=1 and nothing else changed).

Each device is now a row of small RF instances, one layout cell each. ``make sweep-cells``
(schematic core, tt, final trims) gives 4.76 dB with M1 as one 70-finger cell, 2.40 dB with
ten cells of 7 fingers and 2.31 dB with fourteen, so we took ten. M2 and MF follow the same
curve with less at stake: ten and five cells. The ``noise`` bench now prints the gate resistance's share of the output
noise, so a return to the plain model shows up as a share near zero.
