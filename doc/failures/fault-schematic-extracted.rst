Schematic faults blind once a block is extracted
================================================

The planted faults follower_tail_slip, follower_tailswitch_tied_on, enable_refoff_on_pin and
enable_start_stuck each changed only a schematic. Once the follower and the enable cell got
their layout keys in signoff/naikor.toml, every bench simulates their extraction, so a
schematic change alone no longer reaches any row and those faults would pass on a broken
design.

Fix: each circuit fault now makes the same slip in the schematic and in the layout script, so
LVS still matches and the row sees the circuit change, and its build remakes the netlist and
the layout (and the follower's fold). The tail slip, which no short row of the whole amplifier
caught, moved to the follower's own loss row.
