#!/bin/bash
# Sequencer testbench around the model, then the reset test, in $SIGNOFF_DIR
set -euo pipefail
out=${SIGNOFF_DIR:?the logic bench runs under signoff: make logic}

# model parameters from this corner's block runs; the sequencer's checks read the gains, the
# detector's levels and the wake-up, never the third order, so the two-tone passes are left out
python3 model/params.py --passes 0 --out "$out/naikor_model.params"
# the wake-up from its own block run
python3 model/wake.py --append "$out/naikor_model.params"

# testbench around the model
iverilog -g2012 -Wall -o "$out/sequencer_tb.vvp" \
  rtl/naikor_sequencer.sv model/naikor_model.sv tests/logic/naikor_sequencer_tb.sv
vvp -N "$out/sequencer_tb.vvp" +naikor_params="$out/naikor_model.params" | tee "$out/sequencer_tb.log"
grep -q '^failures = [0-9]\+$' "$out/sequencer_tb.log" || { echo "the testbench printed no failure count" >&2; exit 1; }

# reset test, the sequencer alone
iverilog -g2012 -Wall -o "$out/reset_tb.vvp" rtl/naikor_sequencer.sv tests/logic/naikor_reset_tb.sv
vvp -N "$out/reset_tb.vvp" | tee "$out/reset_tb.log"
grep -q '^reset_unknowns = [0-9]\+$' "$out/reset_tb.log" || { echo "the reset test printed no count" >&2; exit 1; }
