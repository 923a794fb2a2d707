#!/usr/bin/env python3
"""Write naikor_model's parameter file for one corner from runs of the blocks alone."""
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from naikor_rf import MeasurementError  # noqa: E402
from naikor_rf import cascade  # noqa: E402
from naikor_rf.common import read_wrdata  # noqa: E402
from naikor_rf.nf import nf_db_at  # noqa: E402

F0 = 1.9e9
W0 = 2 * math.pi * F0
RS = 50.0
C_BLOCK = 10e-12
CODES = range(8)
CELLS = ["naikor_core", "naikor_bias_dac", "naikor_cascode_bias", "naikor_follower", "naikor_detector", "naikor_enable"]
SWEEP_SPAN = 0.05
SWEEP_STEP = 1e-3
FIT_SPAN = 0.04
FOLLOWER_SPAN = 0.06

# two tones 10 MHz apart, the upper one at F0; every product is a multiple of 10 MHz, so one
# 100 ns window holds whole periods of all of them
TONES = (1.89e9, 1.9e9)
INTERCEPT_CODE = 4
INTERCEPT_DBM = -40.0
TWO_TONE_WINDOW = 100e-9
# the whole circuit and the core read their window from 50 ns on; the follower run, fed with
# sine currents that start at full size, needs 150 ns before its IM3 holds within 0.1 dB
TWO_TONE_SETTLE = 50e-9
FOLLOWER_SETTLE = 150e-9
# the products that pass between the core and the follower: the tones, IM3, and the second order
PRODUCTS = (TONES[0], TONES[1], 2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0],
            TONES[1] - TONES[0], 2 * TONES[0], TONES[0] + TONES[1], 2 * TONES[1])
# IM3 sits near -80 dBc at -40 dBm. A step that the error control sets follows the 10 MHz
# envelope and puts its own products on the IM3 lines, so the step is held at 2.5 ps, well
# under what reltol asks for (see the design notes for the convergence runs).
TWO_TONE_STEP = 2.5e-12
TWO_TONE_OPTIONS = "klu"
# With KLU the core deck stopped on its first step (timestep too small at iref) at tt with a
# 2.5 ps first step and at ss_cold even with 10 ps, so the block decks ask for a 10 ps print
# step and an abstol of 10 pA; their IM3 currents at d2 are above 10 nA
BLOCK_TWO_TONE_OPTIONS = "klu abstol=1e-11"
# The core deck with d2 driven stopped on its first step at ss_cold even so (timestep too small
# at the bench generator's cascode gate); a gmin of 1 fS lets KLU start it
CORE_TWO_TONE_OPTIONS = "klu abstol=1e-11 gmin=1e-15"
# core and follower runs in turn, each fed with the other's last waveform at d2
RELAX_PASSES = 2

# detector tone levels at rf_out, V peak: codes 0 to 7 give about 50 to 250 mV at -25 dBm
DETECTOR_LEVELS = [0.0, 0.05, 0.1, 0.17, 0.25, 0.34]
# the first hold settles from the cleared level, the largest step
DETECTOR_HOLDS = [0.6e-6, 0.35e-6, 0.35e-6, 0.35e-6, 0.35e-6, 0.35e-6]
DETECTOR_CLEAR = (0.1e-6, 0.3e-6)
DETECTOR_WINDOW = 100e-9
TESTER_R, TESTER_C = 10e6, 50e-12

INCLUDES = """\
.include {root}/spice/naikor_inductor.spice
.include {root}/benches/lib/naikor_bench.spice
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
"""

# the code and test_en reach the DAC through kit inverters, as in the amplifier's benches
REGISTERS = """\
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en ctlen vdd 0 register_bit
vctl0 ctl0 0 {vdd}
vctl1 ctl1 0 {vdd}
vctl2 ctl2 0 0
"""

BIAS = """\
xiref iref 0 iref_source
xdac vdd 0 iref code0 code1 code2 test_en vb1 irep vbf vbd naikor_bias_dac
xrep vdd 0 vb1 irep vb2 naikor_cascode_bias
"""

CORE = """\
* naikor model: core with its source, inductors and bias at each code
vdd vdd 0 {vdd}
{bias}{registers}vctlen ctlen 0 {vdd}

vemf emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
cblock src rf_in 10p
{feed_top}* vshift moves M1's source for the DC sweep, so vb1 and vb2 stay where the DAC and the
* replica put them; nothing is pulled through RB1
vshift s1 ls_top dc 0
xld vdd ld_end naikor_inductor l={ld}
vldsense ld_end d2 dc 0
iprobe 0 d2 dc 0 ac 0
xcore vdd 0 g1 s1 d2 vb1 vb2 0 naikor_core

.control
set num_threads=1
{runs}.endc
.end
"""

CORE_CODE = """\
alter vctl0 dc = {ctl0}
alter vctl1 dc = {ctl1}
alter vctl2 dc = {ctl2}
op
let id1 = i(vshift)
let vd2 = v(d2)
echo "code{code}_id1 = $&id1"
echo "code{code}_vd2 = $&vd2"
alter @vemf[acmag] = 1
alter @iprobe[acmag] = 0
ac lin 1 {f0} {f0}
let vd1 = ({d1})/10
let vgs1 = v(g1) - v(s1)
{echo_ac_drive}alter @vemf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 {f0} {f0}
let ild = i(vldsense)
let vd1 = ({d1})/10
let vgs1 = v(g1) - v(s1)
{echo_ac_probe}dc vshift {lo} {hi} {step}
let vgs1 = v(g1) - v(s1)
let id1 = i(vshift)
let vgs2 = v(xcore.g2) - ({d1})/10
wrdata core_dc_{code}.txt vgs1 id1 vgs2
"""

CORE_NOISE = """\
alter vctl0 dc = {ctl0}
alter vctl1 dc = {ctl1}
alter vctl2 dc = {ctl2}
noise v(d2) vemf lin 3 {flo} {fhi}
wrdata core_noise_{code}.txt noise{plot}.onoise_spectrum noise{plot}.inoise_spectrum
"""

FOLLOWER = """\
* naikor model: follower with its bias and loads, driven at d2
vdd vdd 0 {vdd}
{bias}{registers}vctlen ctlen 0 {vdd}

* the follower's own supply pin carries its DC sweep: RG holds the gate at that pin
vfsup fsup 0 dc {vdd}
vsig emf 0 dc {vdd} ac 1
rsig emf d2 50
xfollow fsup 0 d2 vbf fout 0 vdd naikor_follower
vosense fout rf_out dc 0
iout 0 fout dc 0 ac 0
* its next stages: the mixer input and the detector in normal mode
xload rf_out 0 mixer_load
xdetect vdd 0 rf_out vbd test_en test_clear 0 vdd naikor_detector
vclear test_clear 0 0

.control
set num_threads=1
op
let rest = v(rf_out)
echo "rest = $&rest"
ac lin 1 {f0} {f0}
let transfer = v(rf_out) / v(d2)
let admittance = -i(vsig) / v(d2)
let tre = real(transfer)
let tim = imag(transfer)
let yre = real(admittance)
let yim = imag(admittance)
echo "transfer_re = $&tre"
echo "transfer_im = $&tim"
echo "admittance_re = $&yre"
echo "admittance_im = $&yim"
alter @vsig[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 {f0} {f0}
let zout = v(fout) / (1 - i(vosense))
let zre = real(zout)
let zim = imag(zout)
echo "zout_re = $&zre"
echo "zout_im = $&zim"
dc vfsup {lo} {hi} {step}
wrdata follower_dc.txt v(rf_out)
.endc
.end
"""

CORE_TWO_TONE = """\
* naikor model: core two-tone, d2 driven with the follower run's waveform
vdd vdd 0 {vdd}
{bias}{registers}vctlen ctlen 0 {vdd}

vemf emf mid dc 0 sin(0 {emf} {f1})
vtone2 mid 0 dc 0 sin(0 {emf} {f2})
rsrc emf src 50 noisy=0
cblock src rf_in 10p
{feed_s1}{d2_sources}
vcurrent d2_driven d2 dc 0
xcore vdd 0 g1 s1 d2 vb1 vb2 0 naikor_core

.options {options}
.control
set num_threads=1
alter vctl0 dc = {ctl0}
alter vctl1 dc = {ctl1}
alter vctl2 dc = {ctl2}
save i(vcurrent)
tran 10p {stop} 0 {step}
wrdata core_two_tone.txt i(vcurrent)
.endc
.end
"""

FOLLOWER_FED = """\
* naikor model: follower fed with the core's two-tone current at d2
vdd vdd 0 {vdd}
{bias}{registers}vctlen ctlen 0 {vdd}

{core_sources}
{core_admittance}xld vdd d2 naikor_inductor l={ld}
xfollow vdd 0 d2 vbf rf_out 0 vdd naikor_follower
xload rf_out 0 mixer_load
xdetect vdd 0 rf_out vbd test_en test_clear 0 vdd naikor_detector
vclear test_clear 0 0

.options {options}
.control
set num_threads=1
alter vctl0 dc = {ctl0}
alter vctl1 dc = {ctl1}
alter vctl2 dc = {ctl2}
save v(d2) v(rf_out)
tran 10p {stop} 0 {step}
wrdata follower_fed.txt v(d2) v(rf_out)
.endc
.end
"""

DETECTOR = """\
* naikor model: detector in test mode with the tester on its pin, tone levels at rf_out
vdd vdd 0 {vdd}
{bias}{registers}vctlen ctlen 0 pwl(0 {vdd} {t_test} {vdd} {t_test_edge} 0)
xbitclr test_clear ctlclr vdd 0 register_bit
vctlclr ctlclr 0 pwl(0 {vdd} {t_test} {vdd} {t_test_edge} 0 {t_clear_end} 0 {t_clear_edge} {vdd})

* tone behind the follower's output impedance at this corner
vamp amp 0 pwl({levels})
bsource emf 0 v = {rest} + v(amp) * sin(2 * pi * {f0} * time)
rsource emf rf_out {zout}
xload rf_out 0 mixer_load
xdetect vdd 0 rf_out vbd test_en test_clear test_pin vdd naikor_detector
xtester test_pin 0 tester
* another test left the shared pin at vdd
.ic v(test_pin)={vdd}

.control
set num_threads=1
save v(rf_out) v(test_pin)
tran 20p {stop} 0 20p
wrdata detector_tran.txt v(rf_out) v(test_pin)
.endc
.end
"""


class RunError(RuntimeError):
    pass


def inductors(path=ROOT / "spice" / "naikor.spice"):
    """Lg, Ls and Ld of the amplifier's top level, in henry."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(xl[gsd])\s.*\bnaikor_inductor\s+l=([0-9.eE+-]+)(n?)\s*$", line, re.I)
        if match:
            values[match.group(1).lower()] = float(match.group(2)) * (1e-9 if match.group(3) else 1.0)
    if sorted(values) != ["xld", "xlg", "xls"]:
        raise RunError(f"{path}: Lg, Ls and Ld not all found ({sorted(values)})")
    return values["xlg"], values["xls"], values["xld"]


def feed(lg, ls, source, path=ROOT / "spice" / "naikor.spice"):
    """Lg and Ls with the top level's estimated wires to g1 and to the given source node."""
    wires = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(xw[gs])\s.*\bnaikor_wire\s+r=(\S+)\s+c=(\S+)\s*$", line, re.I)
        if match:
            wires[match.group(1).lower()] = match.group(2), match.group(3)
    if sorted(wires) != ["xwg", "xws"]:
        raise RunError(f"{path}: the wires to g1 and s1 not both found ({sorted(wires)})")
    return (f"xlg rf_in lg_end naikor_inductor l={lg}\n"
            f"xwg lg_end g1 0 naikor_wire r={wires['xwg'][0]} c={wires['xwg'][1]}\n"
            f"xls ls_end 0 naikor_inductor l={ls}\n"
            f"xws {source} ls_end 0 naikor_wire r={wires['xws'][0]} c={wires['xws'][1]}\n")


def inductor_q(path=ROOT / "spice" / "naikor_inductor.spice"):
    match = re.search(r"\.param\s+q=([0-9.eE+-]+)", path.read_text())
    if not match:
        raise RunError(f"{path}: no q parameter")
    return float(match.group(1))


def code_controls(code, vdd):
    """Inverter inputs for a code: a bit is set by holding its inverter's input low."""
    return {f"ctl{bit}": (0 if code >> bit & 1 else vdd) for bit in range(3)}


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        key, sep, value = line.partition(" = ")
        if sep and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", key.strip()):
            try:
                figures[key.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return figures


class Simulator:
    """Runs decks at one corner in their own folders, with the corner's header and netlist."""

    def __init__(self, header, netlist, work, vdd):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.work = Path(work)
        self.vdd = vdd
        self.pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

    def run(self, name, deck):
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        title, body = deck.split("\n", 1)
        text = (f"{title}\n.include {self.header.resolve()}\n.include {self.netlist.resolve()}\n"
                + INCLUDES.format(root=ROOT, pdk=self.pdk) + body)
        (folder / "run.sp").write_text(text)
        shutil.copy(f"{self.pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=self.pdk)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*Error|error:|\bnan\b", log, re.M | re.I):
            raise RunError(f"ngspice failed in {folder}, see run.log")
        return figures_of(result.stdout), folder


def need(figures, key, where):
    if key not in figures or not math.isfinite(figures[key]):
        raise RunError(f"{where}: no value for {key}")
    return figures[key]


def complex_of(figures, key, where):
    return complex(need(figures, f"{key}_re", where), need(figures, f"{key}_im", where))


def echo_complex(code, names):
    lines = []
    for name, expression in names.items():
        for part in ("re", "im"):
            function = "real" if part == "re" else "imag"
            lines.append(f"let x = {function}({expression})")
            lines.append(f'echo "code{code}_{name}_{part} = $&x"')
    return "\n".join(lines) + "\n"


def run_core(sim, lg, ls, ld):
    d1_nodes = "+".join(f"v(xcore.d1_{n})" for n in range(1, 11))
    runs = []
    for code in CODES:
        runs.append(CORE_CODE.format(
            code=code, f0=F0, d1=d1_nodes, lo=-SWEEP_SPAN, hi=SWEEP_SPAN, step=SWEEP_STEP,
            echo_ac_drive=echo_complex(code, {"drive_d2": "v(d2)", "vgs1": "vgs1", "vd1": "vd1"}),
            echo_ac_probe=echo_complex(code, {"probe_d2": "v(d2)", "probe_ild": "ild",
                                               "probe_vgs1": "vgs1", "probe_vd1": "vd1"}),
            **code_controls(code, sim.vdd)))
    deck = CORE.format(vdd=sim.vdd, bias=BIAS, registers=REGISTERS, lg=lg, ls=ls, ld=ld, feed_top=feed(lg, ls, "ls_top"),
                       runs="".join(runs))
    figures, folder = sim.run("core", deck)

    noise_runs = [CORE_NOISE.format(code=code, plot=2 * index + 1, flo=0.99 * F0, fhi=1.01 * F0,
                                    **code_controls(code, sim.vdd))
                  for index, code in enumerate(CODES)]
    noise_deck = CORE.format(vdd=sim.vdd, bias=BIAS, registers=REGISTERS, lg=lg, ls=ls, ld=ld, feed_top=feed(lg, ls, "ls_top"),
                             runs="".join(noise_runs)).replace(
        "* naikor model: core with", "* naikor model: noise of the core with", 1)
    _, noise_folder = sim.run("core_noise", noise_deck)
    return figures, folder, noise_folder


def run_follower(sim):
    deck = FOLLOWER.format(vdd=sim.vdd, bias=BIAS, registers=REGISTERS, f0=F0,
                           lo=sim.vdd - FOLLOWER_SPAN, hi=sim.vdd + FOLLOWER_SPAN, step=SWEEP_STEP)
    return sim.run("follower", deck)


def two_tone_phasors(path, columns, start):
    """Phasors of each column of a wrdata file at the products, over the window from start."""
    data, _ = read_wrdata(path, 2 * columns)
    return [cascade.tone_phasors(data[:, 0], data[:, 2 * index + 1], (0.0, *PRODUCTS),
                                 start, start + TWO_TONE_WINDOW) for index in range(columns)]


def run_two_tone(sim, code, lg, ls, ld, vd2, y_core, count=RELAX_PASSES):
    """C1 and C3 at the matched input, one (C1, C3) a pass of the core and follower runs in turn.

    The first core run holds d2 at its operating point. Each later one drives d2 with the
    last follower run's waveform, so its current also carries the core's own output
    admittance; the follower run keeps that admittance as R and C and takes its current at
    the last d2 back out of the core's, so the passes settle quickly.
    """
    if y_core.real <= 0 or y_core.imag <= 0:
        raise MeasurementError(f"core output admittance {y_core:.4g} S is not an R and a C")
    amplitude = amplitude_of(INTERCEPT_DBM)
    core_stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    follower_stop = FOLLOWER_SETTLE + TWO_TONE_WINDOW
    controls = code_controls(code, sim.vdd)
    admittance = f"rcore d2 0 {1 / y_core.real:.9g}\nccore d2 0 {y_core.imag / W0:.9g}\n"
    d2 = {0.0: vd2}
    passes = []
    for index in range(count):
        deck = CORE_TWO_TONE.format(
            vdd=sim.vdd, bias=BIAS, registers=REGISTERS, emf=f"{2 * amplitude:.9g}", f1=TONES[0], f2=TONES[1],
            feed_s1=feed(lg, ls, "s1"), d2_sources="\n".join(cascade.sine_sources("d2", "d2_driven", "0", d2)),
            stop=f"{core_stop:.6g}", step=f"{TWO_TONE_STEP:.6g}", options=CORE_TWO_TONE_OPTIONS, **controls)
        _, folder = sim.run(f"core_two_tone_{index}", deck)
        current = two_tone_phasors(folder / "core_two_tone.txt", 1, TWO_TONE_SETTLE)[0]
        for frequency in PRODUCTS:
            current[frequency] -= (y_core.real + 1j * y_core.imag * frequency / F0) * d2.get(frequency, 0.0)

        deck = FOLLOWER_FED.format(
            vdd=sim.vdd, bias=BIAS, registers=REGISTERS, ld=ld, stop=f"{follower_stop:.6g}",
            core_sources="\n".join(cascade.sine_sources("core", "d2", "0", current, kind="i")),
            core_admittance=admittance, step=f"{TWO_TONE_STEP:.6g}", options=BLOCK_TWO_TONE_OPTIONS, **controls)
        _, folder = sim.run(f"follower_fed_{index}", deck)
        d2, rf_out = two_tone_phasors(folder / "follower_fed.txt", 2, FOLLOWER_SETTLE)
        passes.append(cascade.intermodulation(rf_out, *TONES, amplitude))
    return passes


def amplitude_of(dbm):
    """Peak voltage at the matched input for an available power in dBm from 50 ohm."""
    return math.sqrt(2 * cascade.R_SOURCE * 1e-3 * 10 ** (dbm / 10))


def detector_schedule():
    """(pwl text, [(level, step time, window start, window stop)], stop time) of the tone levels."""
    points = [(0.0, 0.0)]
    windows = []
    t = DETECTOR_CLEAR[1]
    for level, hold in zip(DETECTOR_LEVELS, DETECTOR_HOLDS, strict=True):
        points += [(t, points[-1][1]), (t + 1e-9, level)]
        windows.append((level, t, t + hold - DETECTOR_WINDOW, t + hold))
        t += hold
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return text, windows, t


def run_detector(sim, rest, zout):
    levels, windows, stop = detector_schedule()
    deck = DETECTOR.format(vdd=sim.vdd, bias=BIAS, registers=REGISTERS, f0=F0, levels=levels,
                           rest=rest, zout=f"{zout:.4g}", stop=f"{stop:.6g}",
                           t_test=DETECTOR_CLEAR[0], t_test_edge=DETECTOR_CLEAR[0] + 100e-12,
                           t_clear_end=DETECTOR_CLEAR[1], t_clear_edge=DETECTOR_CLEAR[1] + 100e-12)
    _, folder = sim.run("detector", deck)
    data, _ = read_wrdata(folder / "detector_tran.txt", 4)
    t, rf_out, pin = data[:, 0], data[:, 1], data[:, 3]
    return detector_response(t, rf_out, pin, windows, sim.vdd)


def detector_response(t, rf_out, pin, windows, vdd):
    """Settled test_pin against the amplitude at rf_out, the settling and clear constants."""
    table = []
    for level, _, start, stop in windows:
        inside = (t >= stop - 50e-9) & (t <= stop)
        amplitude = 0.0 if level == 0 else cascade.tone_amplitude(t, rf_out, F0, start, stop)
        table.append((amplitude, float(np.mean(pin[inside]))))
    amplitudes = [a for a, _ in table]
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise MeasurementError(f"detector amplitudes do not rise: {amplitudes}")

    start_clear, end_clear = DETECTOR_CLEAR
    cleared = float(np.interp(end_clear, t, pin))
    clear_tau = crossing_time(t, pin, start_clear, end_clear, vdd, cleared)

    # settling: the first tone step, from the no-tone level to the first level
    _, step_at, _, step_end = windows[1]
    settle_tau = crossing_time(t, pin, step_at, step_end, table[0][1], table[1][1])
    return table, cleared, clear_tau, settle_tau


def crossing_time(t, y, start, stop, initial, final):
    """Time from start until y has gone 63.2 % of the way from initial to final."""
    target = final + (initial - final) * math.exp(-1)
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], y[inside]
    passed = (values - target) * np.sign(final - initial) >= 0
    if abs(final - initial) < 1e-4 or not passed.any():
        raise MeasurementError(f"no settling from {initial:.4f} to {final:.4f} V after {start:g} s")
    return float(times[np.argmax(passed)] - start)


def core_code(figures, folder, noise_folder, code, ls, r_loss):
    where = f"core code {code}"
    drive = complex_of(figures, f"code{code}_drive_d2", where)
    probe = complex_of(figures, f"code{code}_probe_d2", where)
    probe_ild = complex_of(figures, f"code{code}_probe_ild", where)
    vin = 0.5

    # the Taylor stages drive a shorted d2, so the probe run takes d2's own swing back out
    # of M1's gate and drain (the drain sees d2 through M2 and the wiring)
    held = drive / probe
    vgs1 = complex_of(figures, f"code{code}_vgs1", where) - held * complex_of(figures, f"code{code}_probe_vgs1", where)
    vd1 = complex_of(figures, f"code{code}_vd1", where) - held * complex_of(figures, f"code{code}_probe_vd1", where)

    # Norton current into d2 per volt at the matched input, and the admittances at d2
    gm = drive / probe / vin
    y_ld = -probe_ild / probe
    y_core = 1 / probe - y_ld

    data, _ = read_wrdata(folder / f"core_dc_{code}.txt", 6)
    vgs, id1, vgs2 = data[:, 1], data[:, 3], data[:, 5]
    at = np.argmin(np.abs(data[:, 0]))
    device1 = cascade.taylor(vgs, id1, vgs[at], FIT_SPAN)
    device2 = cascade.taylor(vgs2, id1, vgs2[at], FIT_SPAN)

    # effective Cgs1 from the measured gate swing, |vgs1 / vin| = 2 / (w0 (Cgs1 (Rs + r) + d1 Ls))
    d1 = device1[0]
    cgs1 = (2 / (W0 * abs(vgs1 / vin)) - d1 * ls) / (RS + r_loss)
    if cgs1 <= 0:
        raise MeasurementError(f"{where}: effective Cgs1 {cgs1:g} F is not positive")
    feedback = ls / (cgs1 * (RS + r_loss))
    loop_per_input = 2 / (W0 * cgs1 * (RS + r_loss))
    first = cascade.refer_input(cascade.series_feedback(device1, feedback), loop_per_input)

    # M1's drain current splits between M2's channel and C1: h1 = -i_d1 / v_d1
    shunt = -d1 * vgs1 / vd1 - device2[0]
    pair = cascade.cascade(first, cascade.current_stage(device2, 1j * shunt.imag))

    noise = read_wrdata(noise_folder / f"core_noise_{code}.txt", 4)[0]
    nf = nf_db_at(noise[:, 0], noise[:, 3], F0)
    return {"gm": gm, "y_core": y_core, "y_ld": y_ld, "pair": pair, "nf_db": nf,
            "cgs1": cgs1, "c1": shunt.imag / W0, "loop_gain": d1 * feedback,
            "id1": need(figures, f"code{code}_id1", where)}


def follower_stage(figures, folder, vdd):
    transfer = complex_of(figures, "transfer", "follower")
    admittance = complex_of(figures, "admittance", "follower")
    data, _ = read_wrdata(folder / "follower_dc.txt", 2)
    static = cascade.taylor(data[:, 0], data[:, 1], vdd, FOLLOWER_SPAN - SWEEP_STEP)
    # the DC sweep moves the gate and the drain together; its curvature is referred to d2
    # through the ratio of the 1.9 GHz transfer to the DC slope
    coupling = transfer / static[0]
    stage = (transfer, static[1] * coupling ** 2, static[2] * coupling ** 3)
    return stage, admittance, transfer


def compose(row, follower, y_follower, temp):
    """Gain, c2, c3 and noise figure of one code from the core block's runs and the follower's."""
    # gain: Gm (core, source driving) x A (follower ac) / (Y_core + Y_Ld (core, d2 probed) + Y_follower (follower ac))
    gain = abs(cascade.tuned_gain(row["gm"], follower[0], row["y_core"], row["y_ld"], y_follower))

    # Eq. 15 shape: M1 with Ls and M2 with C1 (core DC sweep and ac runs), the load at d2, the
    # follower (its DC sweep); its c3 is rescaled by the two-tone passes
    load = 1 / (row["y_core"] + row["y_ld"] + y_follower)
    total = cascade.cascade(cascade.scale(row["pair"], load), follower)
    row["k"] = cascade.real_polynomial(total, gain)
    row["iip3_dbm"] = cascade.dbm(cascade.iip3_amplitude(total))
    row["cascade_gain"] = abs(total[0])

    # noise: the core's .noise (core_noise) plus the follower's input conductance, mostly RSH, at d2
    shunt = cascade.shunt_noise_factor(y_follower.real, 0.5 * row["gm"], temp + 273.15)
    row["nf_core_db"] = row["nf_db"]
    row["nf_db"] = 10 * math.log10(10 ** (row["nf_db"] / 10) + shunt)
    return row


def set_third_order(rows, passes):
    """c3 of every code, scaled so that INTERCEPT_CODE's equals the last two-tone pass.

    k3 = k1 |C3 / C1| with the sign of Re(C3 / C1), from follower_fed_N; the other codes keep
    the Eq. 15 shape across the codes.
    """
    linear, third = passes[-1]
    row = rows[INTERCEPT_CODE]
    _, _, k3 = cascade.real_polynomial((linear, 0.0, third), row["k"][0])
    if row["k"][2] == 0:
        raise MeasurementError("the Eq. 15 composition gives no third order at the intercept code")
    scale = k3 / row["k"][2]
    for code in CODES:
        gain, c2, c3 = rows[code]["k"]
        rows[code]["k"] = (gain, c2, c3 * scale)
    row["two_tone_passes"] = passes
    row["two_tone_iip3_dbm"] = cascade.dbm(cascade.iip3_amplitude((linear, 0.0, third)))


def write_parameters(path, corner, rows, detector, note):
    table, cleared, clear_tau, settle_tau = detector
    lines = [f"# generated by model/params.py at {corner} on "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
             f"# {note}"]
    values = [("corner_vdd", rows["vdd"]), ("corner_temp", rows["temp"])]
    for code in CODES:
        row = rows[code]
        values += [(f"gain_{code}", row["k"][0]), (f"c2_{code}", row["k"][1]), (f"c3_{code}", row["k"][2])]
    for code in CODES:
        values += [(f"nf_db_{code}", rows[code]["nf_db"])]
    values += [("nf_db", rows[4]["nf_db"]), ("eq15_iip3_dbm", rows[4]["iip3_dbm"])]
    if "two_tone_iip3_dbm" in rows[INTERCEPT_CODE]:
        values += [("block_iip3_dbm", rows[INTERCEPT_CODE]["two_tone_iip3_dbm"])]
    values += [("detector_points", len(table))]
    for index, (amplitude, level) in enumerate(table):
        values += [(f"detector_amplitude_{index}", amplitude), (f"detector_level_{index}", level)]
    values += [("detector_tau", settle_tau), ("detector_cleared", cleared),
               ("detector_clear_tau", clear_tau), ("tester_tau", TESTER_R * TESTER_C)]
    for name, value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    lines.append("end 1")
    Path(path).write_text("\n".join(lines) + "\n")


def developer_setup(corner, work):
    """Header and netlist for a run outside signoff: the folded core, as signoff runs it, and the schematics."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import blocksim

    corners = blocksim.corner_table()
    if corner not in corners:
        raise RunError(f"no corner {corner}")
    spice_files = {p.resolve() for p in (ROOT / "spice").glob("*.spice")}
    header = [line for line in blocksim.header(corners[corner], [], spice_files).splitlines()
              if not line.lower().startswith(".include")]
    header.append(".option seed=1 method=gear reltol=1e-4")
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text("\n".join(header) + "\n")
    netlists = [ROOT / "build" / "folded" / "naikor_core.spice"]
    netlists += [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS[1:]]
    for netlist in netlists:
        if not netlist.is_file():
            raise RunError(f"missing {netlist}; run make netlist fold")
    (work / "cells.spice").write_text("".join(n.read_text() + "\n" for n in netlists))
    return work / "header.spice", work / "cells.spice", corners[corner]["vdd"], corners[corner]["temp"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--corner", help="outside signoff: a locked corner or a crossing of scripts/blocksim.py")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR/params, or build/model/params-CORNER)")
    parser.add_argument("--passes", type=int, default=RELAX_PASSES,
                        help="core and follower two-tone passes; with 0 every code keeps Eq. 15's third order")
    args = parser.parse_args()
    if args.passes < 0:
        sys.exit("params: --passes must be 0 or more")

    try:
        if args.corner:
            work = Path(args.work or ROOT / "build" / "model" / f"params-{args.corner}")
            header, netlist, vdd, temp = developer_setup(args.corner, work)
            corner = args.corner
        else:
            missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(k)]
            if missing:
                raise RunError(f"not inside a signoff command bench ({', '.join(missing)} unset); "
                               "give --corner to run outside it")
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            corner = os.environ["SIGNOFF_CORNER"]
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
            work = Path(args.work or Path(os.environ["SIGNOFF_DIR"]) / "params")
        sim = Simulator(header, netlist, work, vdd)

        lg, ls, ld = inductors()
        q = inductor_q()
        r_loss = W0 * (lg + ls) / q

        follower_figures, follower_folder = run_follower(sim)
        follower, y_follower, _ = follower_stage(follower_figures, follower_folder, vdd)
        zout = complex_of(follower_figures, "zout", "follower")
        rest = need(follower_figures, "rest", "follower")

        core_figures, core_folder, noise_folder = run_core(sim, lg, ls, ld)
        rows = {"vdd": vdd, "temp": temp}
        for code in CODES:
            rows[code] = compose(core_code(core_figures, core_folder, noise_folder, code, ls, r_loss),
                                 follower, y_follower, temp)

        if args.passes > 0:
            passes = run_two_tone(sim, INTERCEPT_CODE, lg, ls, ld,
                                  need(core_figures, f"code{INTERCEPT_CODE}_vd2", "core"),
                                  rows[INTERCEPT_CODE]["y_core"], args.passes)
            set_third_order(rows, passes)

        detector = run_detector(sim, rest, abs(zout))
    except (RunError, MeasurementError, OSError) as error:
        sys.exit(f"params: {error}")

    note = ("noise figure: the core block's .noise at d2 (source, Lg, Ls, core, Ld and the DAC) plus the "
            "follower's input conductance (mostly RSH) as thermal noise; the follower's transistors "
            "and the mixer load's resistor are left out")
    if args.passes == 0:
        note += "; third order from Eq. 15 at every code, with no two-tone passes"
    write_parameters(args.out, corner, rows, detector, note)
    summary = work / "summary.txt"
    with summary.open("w") as handle:
        for code in CODES:
            row = rows[code]
            handle.write(
                f"code {code}: id1 {row['id1'] * 1e3:.3f} mA, gain {20 * math.log10(row['k'][0]):.2f} dB "
                f"(Taylor cascade {20 * math.log10(row['cascade_gain']):.2f} dB), "
                f"Eq. 15 IIP3 {row['iip3_dbm']:.2f} dBm, NF {row['nf_db']:.2f} dB "
                f"(core alone {row['nf_core_db']:.2f} dB), "
                f"Cgs1 {row['cgs1'] * 1e12:.3f} pF, C1 {row['c1'] * 1e15:.0f} fF, loop gain {row['loop_gain']:.3f}\n")
        for index, (linear, third) in enumerate(rows[INTERCEPT_CODE].get("two_tone_passes", [])):
            iip3 = cascade.dbm(cascade.iip3_amplitude((linear, 0.0, third)))
            handle.write(f"two-tone pass {index}, code {INTERCEPT_CODE}: C1 {linear:.5g}, C3 {third:.5g}, "
                         f"IIP3 {iip3:.2f} dBm\n")
        handle.write(f"follower transfer {abs(follower[0]):.4f}, input admittance {y_follower:.5g} S, "
                     f"output impedance {zout:.4g} ohm, rest {rest:.4f} V\n")
        table, cleared, clear_tau, settle_tau = detector
        handle.write(f"detector: cleared {cleared:.4f} V, clear constant {clear_tau * 1e9:.1f} ns, "
                     f"settling constant {settle_tau * 1e9:.1f} ns, levels "
                     + ", ".join(f"{a * 1e3:.0f} mV -> {v * 1e3:.1f} mV" for a, v in table) + "\n")


if __name__ == "__main__":
    main()
