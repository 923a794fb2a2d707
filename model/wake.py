#!/usr/bin/env python3
"""naikor_model's wake-up, a delay and a constant, from a block run of the bias chain and core."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
from naikor_rf import MeasurementError  # noqa: E402
from naikor_rf.common import read_wrdata  # noqa: E402

T_WAKE = 0.1e-6
T_STOP = 2.1e-6
# the model's 0.5 dB point is the block's: 1 - exp(-x) = 10^(-0.5/20)
BAND = 10 ** (-0.5 / 20)

CIRCUIT = """\
vdd vdd 0 {vdd}
xiref iref 0 iref_source
xenable vdd 0 en test_en iref ref test_on vb1 vb2 vbf en_n start naikor_enable
xdac vdd 0 ref code0 code1 code2 test_on vb1 irep vbf vbd naikor_bias_dac
xrep vdd 0 vb1 irep vb2 naikor_cascode_bias
{registers}vctlen ctlen 0 {vdd}
xbitpower en ctlpower vdd 0 register_bit
vctlpower ctlpower 0 {power}

vemf emf 0 dc 0 ac 1
rsrc emf src 50
cblock src rf_in 10p
{feed}vsense s1 ls_top dc 0
xld vdd d2 naikor_inductor l={ld}
xcore vdd 0 g1 s1 d2 vb1 vb2 start naikor_core
"""

TABLE = """\
* naikor model: core gain against M1's current, awake, at each code
{circuit}
.control
set num_threads=1
{runs}.endc
.end
"""

TABLE_CODE = """\
alter vctl0 dc = {ctl0}
alter vctl1 dc = {ctl1}
alter vctl2 dc = {ctl2}
op
let id1 = i(vsense)
echo "code{code}_id1 = $&id1"
ac lin 1 {f0} {f0}
let gain = abs(v(d2))
echo "code{code}_gain = $&gain"
"""

TRANSIENT = """\
* naikor model: bias chain and core at code 4 waking from a long sleep, no tone
{circuit}
.control
set num_threads=1
save i(vsense) v(en)
tran 1n {stop}
wrdata wake_tran.txt i(vsense) v(en)
.endc
.end
"""


def fit(t, ratio, enable):
    """Delay and constant of 1 - exp(-(t - enable - delay) / tau) through the block's 50 % point
    and the last time it is outside the 0.5 dB band, below or above it."""
    t = np.asarray(t, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    after = t >= enable
    if not after.any() or not 0.99 <= ratio[-1] <= 1.01:
        raise MeasurementError("the run does not end settled")
    times, values = t[after], ratio[after]
    half = np.flatnonzero(values >= 0.5)
    # The start pulse can carry the gain above its settled value for a while, so the band
    # is left on either side. The model's exponential then reaches the band when the block
    # last leaves it, from whichever side.
    low = np.flatnonzero((values < BAND) | (values > 1 / BAND))
    if half.size == 0 or low.size == 0 or low[-1] + 1 >= values.size:
        raise MeasurementError("no wake-up in the run")

    def crossing(i, level):
        # between sample i - 1 and i
        return times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1])

    if half[0] == 0:
        raise MeasurementError("the gain is already up at en's edge")
    t_half = crossing(half[0], 0.5)
    last = low[-1] + 1
    t_band = crossing(last, BAND if values[last - 1] < BAND else 1 / BAND)
    tau = (t_band - t_half) / (math.log(1 / (1 - BAND)) - math.log(2))
    if not tau > 0:
        raise MeasurementError("the gain reaches the band before half of it")
    delay = t_half - enable - tau * math.log(2)
    return max(delay, 0.0), tau


def measure(sim):
    """wake_delay and wake_tau in seconds at code 4, from block runs through sim.

    The gain is taken to follow M1's current along the core's gain at the eight codes, since
    the mirror gate line and g1 are the slow nodes and M2's gate and the follower's tail
    settle well before them."""
    lg, ls, ld = params.inductors()
    registers = params.REGISTERS.format(vdd=sim.vdd)
    feed = params.feed(lg, ls, "ls_top")
    awake = CIRCUIT.format(vdd=sim.vdd, registers=registers, power=0, ld=ld, feed=feed)
    runs = "".join(TABLE_CODE.format(code=code, f0=params.F0, **params.code_controls(code, sim.vdd))
                   for code in params.CODES)
    figures, _ = sim.run("wake_table", TABLE.format(circuit=awake, runs=runs))
    table = sorted((params.need(figures, f"code{code}_id1", "wake table"),
                    params.need(figures, f"code{code}_gain", "wake table")) for code in params.CODES)
    currents = np.array([0.0] + [current for current, _ in table])
    gains = np.array([0.0] + [gain for _, gain in table])
    if np.any(np.diff(currents) <= 0):
        raise MeasurementError(f"M1's current does not rise with code: {currents}")

    edge = f"pwl(0 {sim.vdd} {T_WAKE} {sim.vdd} {T_WAKE + 100e-12} 0)"
    sleeping = CIRCUIT.format(vdd=sim.vdd, registers=registers, power=edge, ld=ld, feed=feed)
    _, folder = sim.run("wake_tran", TRANSIENT.format(circuit=sleeping, stop=T_STOP))
    data, _ = read_wrdata(folder / "wake_tran.txt", 4)
    t, current = data[:, 0], data[:, 1]
    settled = float(np.mean(current[t >= T_STOP - 100e-9]))
    gain = np.interp(np.clip(current, 0.0, None), currents, gains)
    final = np.interp(settled, currents, gains)
    return fit(t, gain / final, T_WAKE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--append", required=True, help="parameter file to add wake_delay and wake_tau to")
    args = parser.parse_args()
    try:
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(k)]
        if missing:
            raise params.RunError(f"not inside a signoff command bench ({', '.join(missing)} unset)")
        sim = params.Simulator(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               Path(os.environ["SIGNOFF_DIR"]) / "wake", float(os.environ["SIGNOFF_VDD"]))
        delay, tau = measure(sim)
        path = Path(args.append)
        lines = path.read_text().splitlines()
        if not lines or lines[-1] != "end 1":
            raise params.RunError(f"{path} does not end with its end line")
        lines[-1:-1] = [f"wake_delay {delay:.9g}", f"wake_tau {tau:.9g}"]
        path.write_text("\n".join(lines) + "\n")
    except (params.RunError, MeasurementError, OSError) as error:
        sys.exit(f"wake: {error}")
    print(f"wake_delay_ns = {delay * 1e9:.4f}")
    print(f"wake_tau_ns = {tau * 1e9:.4f}")
    print(f"wake_model_band_ns = {(delay + tau * math.log(1 / (1 - BAND))) * 1e9:.4f}")


if __name__ == "__main__":
    main()
