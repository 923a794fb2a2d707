Folded core missing from a clean build
======================================

Once naikor_core's configuration named the folded netlist in its ``extracted`` key, ``make
extract`` ran ``signoff extract signoff/naikor_core.toml``, which looks for that key's file
first. In a clean build the folded netlist is made from the extraction, so ``make netlist
layout fold`` stopped with "there is no file build/folded/naikor_core.spice" (2026-12-25, at
899e6e4), and so would the CI run after its ``make clean``.

Fix: ``make extract`` now runs signoff's extraction from a copy of the configuration without
the ``extracted`` key, made under build/own_extraction by scripts/bench_set.py, so ``make netlist
layout fold`` works from nothing.
