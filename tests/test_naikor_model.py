"""naikor_model in Icarus against a parameter file with known answers."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
KNOWN = CASES / "naikor_params_known.txt"
MODEL = REPO / "model" / "naikor_model.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

sys.path.insert(0, str(REPO))
from naikor_rf import cascade  # noqa: E402


def build(tmp_path, bench):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)], check=True)
    return binary


def tone_run(tmp_path, parameters, code, amplitude, f2=0.0, stop_ns=310):
    binary = build(tmp_path, REPO / "model" / "naikor_model_tb.sv")
    out = tmp_path / "out.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+naikor_params={parameters}", f"+out={out}",
                             f"+code={code}", f"+amplitude={amplitude}", f"+stop_ns={stop_ns}",
                             "+f1=1.895e9" if f2 else "+f1=1.9e9", f"+f2={f2}"],
                            capture_output=True, text=True)
    return result, out


@pytest.mark.parametrize("code, gain", [(0, 1.5), (6, 7.5), (4, 10.0)])
def test_gain_follows_the_code(tmp_path, code, gain):
    result, out = tone_run(tmp_path, KNOWN, code, 1e-4)
    assert result.returncode == 0, result.stdout
    data = np.loadtxt(out)
    level = cascade.tone_amplitude(data[:, 0], data[:, 1], 1.9e9, 100e-9, 300e-9)
    assert level / 1e-4 == pytest.approx(gain, rel=1e-3)


def test_two_tone_intercept_of_the_known_cubic(tmp_path):
    amplitude = 0.025
    result, out = tone_run(tmp_path, KNOWN, 4, amplitude, f2=1.905e9, stop_ns=700)
    assert result.returncode == 0, result.stdout
    pin = 10 * math.log10(amplitude ** 2 / 100 / 1e-3)
    iip3 = subprocess.run([sys.executable, "-m", "naikor_rf.iip3", str(out), "--f1", "1.905e9",
                           "--f2", "1.895e9", "--pin-dbm", str(pin), "--start", "100e-9"],
                          cwd=REPO, capture_output=True, text=True)
    assert iip3.returncode == 0, iip3.stderr
    figure = float(iip3.stdout.split("iip3_dbm = ")[1].split()[0])
    fundamental = 10 * amplitude + 9 / 4 * -40 * amplitude ** 3
    exact = pin + 10 * math.log10(abs(fundamental / (3 / 4 * -40 * amplitude ** 3)))
    assert figure == pytest.approx(exact, abs=0.02)


def noise_parameters(tmp_path):
    # code 4 with gain 8, c3 -400 and a 3 dB noise figure
    changed = {"gain_4": "8.0", "c3_4": "-400.0", "nf_db_4": "3"}
    lines = []
    for line in KNOWN.read_text().splitlines():
        name = line.split(" ")[0]
        lines.append(f"{name} {changed[name]}" if name in changed else line)
    path = tmp_path / "noise_params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("amplitude", [0.0, 1e-7], ids=["silent", "moving"])
def test_output_noise_with_a_silent_or_moving_input(tmp_path, amplitude):
    # rf_in is written every 10 ps, as 0.0 throughout or as a 0.1 uV tone whose own power at
    # rf_out is under 1e-6 of the noise. A fresh sample each step also makes the mean square of
    # the step-to-step change twice the power.
    result, out = tone_run(tmp_path, noise_parameters(tmp_path), 4, amplitude, stop_ns=210)
    assert result.returncode == 0, result.stdout
    data = np.loadtxt(out)
    output = data[(data[:, 0] >= 5e-9) & (data[:, 0] < 205e-9), 1]
    power = np.mean(output ** 2)
    sized = 8.0 ** 2 * (10 ** 0.3 - 1) * 1.380649e-23 * 290 * 50 / (2 * 10e-12)
    assert power / sized == pytest.approx(1.0, abs=0.2)
    assert np.mean(np.diff(output) ** 2) / power == pytest.approx(2.0, abs=0.4)


def pin_levels(tmp_path, amplitude):
    binary = build(tmp_path, CASES / "naikor_model_pin_tb.sv")
    result = subprocess.run(["vvp", "-n", str(binary), f"+naikor_params={KNOWN}", f"+amplitude={amplitude}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


def test_test_pin_through_entry_clear_code_and_exit(tmp_path):
    # 0.04 V in gives 0.06 V out at code 0 (0.36 V) and 0.1 V at code 1 (0.4 V)
    levels = pin_levels(tmp_path, 0.04)
    assert levels["normal"] == pytest.approx(0.0, abs=1e-6)
    assert levels["cleared"] == pytest.approx(0.1, abs=1e-4)
    assert levels["one_tau"] == pytest.approx(0.36 + (0.1 - 0.36) * math.exp(-1), abs=3e-3)
    assert levels["code0"] == pytest.approx(0.36, abs=1e-3)
    assert levels["code1"] == pytest.approx(0.40, abs=1e-3)
    assert levels["released"] == pytest.approx(0.40 * math.exp(-1e-6 / 5e-4), abs=1e-4)


def test_without_a_tone_the_pin_takes_the_no_tone_level(tmp_path):
    levels = pin_levels(tmp_path, 0.0)
    assert levels["code0"] == pytest.approx(0.3, abs=1e-3)
    assert levels["code1"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("damage", ["drop c3_5", "drop end", "garble"])
def test_a_damaged_parameter_file_stops_the_model(tmp_path, damage):
    lines = KNOWN.read_text().splitlines()
    if damage == "drop c3_5":
        lines = [line for line in lines if not line.startswith("c3_5 ")]
    elif damage == "drop end":
        lines = lines[:-1]
    else:
        lines.insert(3, "gain_2 ten")
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(lines) + "\n")
    result, _ = tone_run(tmp_path, broken, 4, 1e-4)
    assert result.returncode != 0
    assert "naikor_model" in result.stdout


def test_a_missing_parameter_file_stops_the_model(tmp_path):
    result, _ = tone_run(tmp_path, tmp_path / "none.txt", 4, 1e-4)
    assert result.returncode != 0


def with_wake(tmp_path, delay, tau):
    lines = KNOWN.read_text().splitlines()
    lines[-1:-1] = [f"wake_delay {delay}", f"wake_tau {tau}"]
    path = tmp_path / "wake_params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def wake_run(tmp_path, parameters):
    binary = build(tmp_path, CASES / "naikor_model_wake_tb.sv")
    out = tmp_path / "wake.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+naikor_params={parameters}", f"+out={out}"],
                            capture_output=True, text=True)
    return result, out


def test_gain_returns_along_the_wake_constant(tmp_path):
    # en falls at 100 ns and rises at 300 ns; the gain at code 4 is 10
    result, out = wake_run(tmp_path, with_wake(tmp_path, 50e-9, 100e-9))
    assert result.returncode == 0, result.stdout
    data = np.loadtxt(out)

    def gain(start_ns, periods=4):
        start = start_ns * 1e-9
        return cascade.tone_amplitude(data[:, 0], data[:, 1], 1.9e9, start, start + periods / 1.9e9) / 1e-4

    # 10 ps samples read the tone about 0.1 % low
    assert gain(50) == pytest.approx(10.0, rel=3e-3)
    assert gain(150) == pytest.approx(0.0, abs=1e-6)
    assert gain(320) == pytest.approx(0.0, abs=1e-6)
    # 100 ns into the wake proper, about the middle of a four-period window
    middle = 450 - 2 / 1.9
    assert gain(middle) == pytest.approx(10.0 * (1 - math.exp(-1)), rel=0.02)
    assert gain(1200) == pytest.approx(10.0 * (1 - math.exp(-8.5)), rel=3e-3)


def test_test_pin_is_left_to_the_tester_while_asleep(tmp_path):
    result, _ = wake_run(tmp_path, with_wake(tmp_path, 50e-9, 100e-9))
    assert result.returncode == 0, result.stdout
    levels = {line.split(" = ")[0]: float(line.split(" = ")[1])
              for line in result.stdout.splitlines() if " = " in line}
    # 1e-4 V at gain 10 reads 0.3 + 0.001 V, and 1 us on the tester's 500 us takes 0.2 %
    assert levels["test_awake"] == pytest.approx(0.301, abs=1e-4)
    assert levels["test_asleep"] == pytest.approx(0.301 * math.exp(-1e-6 / 5e-4), abs=1e-5)


def test_a_wake_without_its_parameters_stops_the_model(tmp_path):
    result, _ = wake_run(tmp_path, KNOWN)
    assert result.returncode != 0
    assert "wake_delay" in result.stdout


@pytest.mark.parametrize("entries", [["wake_delay 5e-08"], ["wake_tau 1e-07"], ["wake_delay 5e-08", "wake_tau 0"]])
def test_half_a_wake_entry_stops_the_model(tmp_path, entries):
    lines = KNOWN.read_text().splitlines()
    lines[-1:-1] = entries
    broken = tmp_path / "half.txt"
    broken.write_text("\n".join(lines) + "\n")
    result, _ = tone_run(tmp_path, broken, 4, 1e-4)
    assert result.returncode != 0
    assert "wake" in result.stdout
