#!/usr/bin/env python3
"""The model bench: parameters from the blocks, tone runs of naikor_model, the whole circuit's ac gain."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
from naikor_rf import MeasurementError  # noqa: E402
from naikor_rf import cascade  # noqa: E402
from naikor_rf import iip3  # noqa: E402
from naikor_rf.common import read_wrdata  # noqa: E402

GAIN_CODES = [0, 4, 7]
TWO_TONES = params.TONES
# the model is a cubic, so its intercept is the same at any level below its clip; -30 dBm keeps
# its IM3 products well above its own noise, which -40 dBm would not
TWO_TONE_DBM = -30.0
TWO_TONE_START = 100e-9
TWO_TONE_STOP_NS = 1100
# small enough that c3 moves the gain by under 0.01 dB at every code
GAIN_TONE_DBM = -50.0
GAIN_WINDOW = (100e-9, 300e-9)
DETECTOR_DBM = -25.0

# the ac bench's own circuit; the Simulator includes the inductor and bench models itself
AC_BENCH = ROOT / "benches" / "ac.sp"
SUPPLIED = {"spice/naikor_inductor.spice", "benches/lib/naikor_bench.spice"}


def whole_deck(runs, emf=None, options=None):
    """benches/ac.sp with its .control section replaced by runs, and its vemf by emf's lines if given.

    options go after the deck's own, so they win.
    """
    circuit, control, _ = AC_BENCH.read_text().partition(".control")
    if not control:
        raise params.RunError(f"{AC_BENCH} has no .control section")
    lines = []
    replaced = 0
    for line in circuit.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] in SUPPLIED:
                continue
            line = f".include {ROOT / words[1]}"
        if emf is not None and words and words[0].lower() == "vemf":
            if words[1:3] != ["emf", "0"]:
                raise params.RunError(f"{AC_BENCH}: vemf is not between emf and 0: {line}")
            lines += emf
            replaced += 1
            continue
        lines.append(line)
    if emf is not None and replaced != 1:
        raise params.RunError(f"{AC_BENCH}: found {replaced} vemf sources, need one")
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n.control\nset num_threads=1\n" + runs + ".endc\n.end\n"


# the whole circuit from its operating point, code 4, with the block two-tone runs' options
WHOLE_TWO_TONE = """\
save v(rf_out)
tran {step} {stop} 0 {step}
wrdata whole_two_tone.txt v(rf_out)
"""


def whole_two_tone(sim, dbm, stop, name="whole_two_tone"):
    """(t, rf_out) of the whole circuit from its operating point, two tones of dbm each at code 4."""
    emf = 2 * params.amplitude_of(dbm)
    sources = [f"vemf emf tone2 dc 0 ac 0 sin(0 {emf:.9g} {TWO_TONES[0]:.9g})",
               f"vtone2 tone2 0 dc 0 sin(0 {emf:.9g} {TWO_TONES[1]:.9g})"]
    runs = WHOLE_TWO_TONE.format(stop=f"{stop:.6g}", step=f"{params.TWO_TONE_STEP:.6g}")
    _, folder = sim.run(name, whole_deck(runs, sources, params.TWO_TONE_OPTIONS))
    return iip3.read_transient(folder / "whole_two_tone.txt")


def circuit_intercept(sim):
    """The whole circuit's two-tone intercept at the model's level, worse of the two products."""
    stop = params.TWO_TONE_SETTLE + params.TWO_TONE_WINDOW
    t, y = whole_two_tone(sim, params.INTERCEPT_DBM, stop)
    return iip3.iip3(t, y, *TWO_TONES, params.INTERCEPT_DBM, params.TWO_TONE_SETTLE, stop)


WHOLE_CODE = """\
alter vctl0 dc = {ctl0}
alter vctl1 dc = {ctl1}
alter vctl2 dc = {ctl2}
ac lin 1 {f0} {f0}
let gain = db(v(rf_out) / (0.5 * v(emf)))
echo "circuit_gain_code{code}_db = $&gain"
"""


amplitude_of = params.amplitude_of


def run(command, what, **kwargs):
    result = subprocess.run(command, capture_output=True, text=True, **kwargs)
    if result.returncode != 0:
        raise params.RunError(f"{what} failed: {(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout


def model_runs(work, parameter_file):
    """Two tones at code 4 and one tone at each checked code, in Icarus."""
    binary = work / "naikor_model.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "naikor_model.sv"),
         str(ROOT / "model" / "naikor_model_tb.sv")], "iverilog")

    def simulate(name, code, amplitude, stop_ns, tones):
        out = work / f"{name}.txt"
        arguments = [f"+naikor_params={parameter_file}", f"+out={out}", f"+code={code}",
                     f"+amplitude={amplitude:.9g}", f"+stop_ns={stop_ns}",
                     f"+f1={tones[0]:.9g}", f"+f2={tones[1] if len(tones) > 1 else 0:.9g}"]
        log = run(["vvp", "-n", str(binary), *arguments], f"model run {name}")
        (work / f"{name}.log").write_text(log)
        if "FATAL" in log.upper() or not out.is_file():
            raise params.RunError(f"model run {name} stopped: {log.strip()[-500:]}")
        return out

    two_tone = simulate("twotone_code4", 4, amplitude_of(TWO_TONE_DBM), TWO_TONE_STOP_NS, TWO_TONES)
    iip3_text = run([sys.executable, "-m", "naikor_rf.iip3", str(two_tone),
                     "--f1", str(TWO_TONES[0]), "--f2", str(TWO_TONES[1]),
                     "--pin-dbm", str(TWO_TONE_DBM), "--start", str(TWO_TONE_START)],
                    "naikor_rf.iip3", cwd=ROOT)
    figures = params.figures_of(iip3_text)

    # test entry at the detector bench's -25 dBm, each code held for ten settling constants
    binary_log = run(["vvp", "-n", str(binary), f"+naikor_params={parameter_file}", f"+out={work / 'unused.txt'}",
                      "+code=0", f"+amplitude={amplitude_of(DETECTOR_DBM):.9g}", "+stop_ns=1000",
                      f"+f1={params.F0:.9g}", "+detector"], "model detector run")
    (work / "detector_run.log").write_text(binary_log)
    levels = params.figures_of(binary_log)
    figures["model_detector_step_mv"] = 1e3 * (params.need(levels, "code7_level", "model detector run")
                                               - params.need(levels, "code0_level", "model detector run"))

    gains = {}
    amplitude = amplitude_of(GAIN_TONE_DBM)
    for code in GAIN_CODES:
        out = simulate(f"tone_code{code}", code, amplitude, GAIN_WINDOW[1] * 1e9 + 10, [params.F0])
        data, _ = read_wrdata(out, 2)
        level = cascade.tone_amplitude(data[:, 0], data[:, 1], params.F0, *GAIN_WINDOW)
        gains[code] = 20 * math.log10(level / amplitude)
    return figures, gains


def circuit_gains(sim):
    runs = "".join(WHOLE_CODE.format(code=code, f0=params.F0, **params.code_controls(code, sim.vdd))
                   for code in GAIN_CODES)
    figures, _ = sim.run("whole_ac", whole_deck(runs))
    return {code: params.need(figures, f"circuit_gain_code{code}_db", "whole circuit")
            for code in GAIN_CODES}


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and not line.startswith("#"):
            values[fields[0]] = float(fields[1])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="outside signoff: a corner of scripts/blocksim.py")
    parser.add_argument("--work", help="run folder outside signoff (default build/model/dev-CORNER)")
    args = parser.parse_args()

    try:
        if args.corner:
            work = Path(args.work or ROOT / "build" / "model" / f"dev-{args.corner}").resolve()
            header, netlist, vdd, _ = params.developer_setup(args.corner, work / "params")
            corner_arguments = ["--corner", args.corner, "--work", str(work / "params")]
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve()
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner_arguments = []
        else:
            raise params.RunError("not inside a signoff command bench; give --corner")
        work.mkdir(parents=True, exist_ok=True)

        parameter_file = work / "naikor_params.txt"
        run([sys.executable, str(ROOT / "model" / "params.py"), "--out", str(parameter_file),
             *corner_arguments], "model/params.py", cwd=ROOT)
        parameters = read_parameters(parameter_file)

        figures, model_gains = model_runs(work, parameter_file)
        simulator = params.Simulator(header, netlist, work, vdd)
        circuit = circuit_gains(simulator)
        error, worst_code = cascade.worst_error(model_gains, circuit)
        intercept = circuit_intercept(simulator)

        printed = {"iip3_dbm": params.need(figures, "iip3_dbm", "naikor_rf.iip3"),
                   "im3_low_dbc": params.need(figures, "im3_low_dbc", "naikor_rf.iip3"),
                   "im3_high_dbc": params.need(figures, "im3_high_dbc", "naikor_rf.iip3"),
                   "iip3_circuit_dbm": intercept["iip3_dbm"],
                   "im3_circuit_low_dbc": intercept["im3_low_dbc"],
                   "im3_circuit_high_dbc": intercept["im3_high_dbc"],
                   "gain_error_db": error, "gain_error_code": worst_code}
        printed["iip3_error_db"] = printed["iip3_dbm"] - printed["iip3_circuit_dbm"]
        for code in GAIN_CODES:
            printed[f"model_gain_code{code}_db"] = model_gains[code]
            printed[f"circuit_gain_code{code}_db"] = circuit[code]
        printed["model_detector_step_mv"] = figures["model_detector_step_mv"]
        printed["model_nf_db"] = params.need(parameters, "nf_db", "parameter file")
        printed["eq15_iip3_dbm"] = params.need(parameters, "eq15_iip3_dbm", "parameter file")
        printed["block_iip3_dbm"] = params.need(parameters, "block_iip3_dbm", "parameter file")
        for name, value in printed.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except (params.RunError, MeasurementError, OSError) as error:
        sys.exit(f"model bench: {error}")

    for name, value in printed.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
