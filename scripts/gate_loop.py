#!/usr/bin/env python3
"""Hand estimate of the M1 gate loop's resistance in layout/naikor_core.tcl, from sheet resistance."""
import numpy as np

# kit technology LEF, ohm per square
METAL1, METAL2 = 0.135, 0.103
PITCH = 6.03
CELLS = 10
RAIL_WIDTH = 1.6
# centres of the end joins and the distance between the two rails' centres, um
LEFT, RIGHT = -2.215, 9 * PITCH + 2.215
RAIL_GAP = 3.0
STEP = 0.05


def cell_drops(feed_x, sheet):
    """Drop from the feed to each cell's strap, per amp of gate current shared equally by the cells."""
    xs = np.arange(LEFT, RIGHT + STEP / 2, STEP)
    n = len(xs)
    conductance = np.zeros((2 * n, 2 * n))

    def join(a, b, resistance):
        g = 1 / resistance
        conductance[[a, b], [a, b]] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    # lower rail is nodes 0 to n-1, upper rail n to 2n-1
    for i in range(n - 1):
        join(i, i + 1, sheet * STEP / RAIL_WIDTH)
        join(n + i, n + i + 1, sheet * STEP / RAIL_WIDTH)
    join(0, n, sheet * RAIL_GAP / RAIL_WIDTH)
    join(n - 1, 2 * n - 1, sheet * RAIL_GAP / RAIL_WIDTH)

    feed = int(np.argmin(abs(xs - feed_x)))
    straps = [n + int(np.argmin(abs(xs - PITCH * k))) for k in range(CELLS)]
    current = np.zeros(2 * n)
    current[straps] = -1 / CELLS
    current[feed] = 1
    free = [i for i in range(2 * n) if i != feed]
    voltage = np.zeros(2 * n)
    voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], current[free])
    return -voltage[straps]


def main():
    cases = [("fed at x = 21.25 um on Metal2 alone", 21.25, METAL2),
             ("fed at the middle, x = 27.135 um, Metal2 on Metal1", 4.5 * PITCH, 1 / (1 / METAL1 + 1 / METAL2))]
    for label, feed_x, sheet in cases:
        drops = cell_drops(feed_x, sheet)
        print(f"{label}: {drops.min():.2f} to {drops.max():.2f} ohm, mean {drops.mean():.2f} ohm")


if __name__ == "__main__":
    main()
