import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.fit import FitError, fit_detector, fit_knee, tanh_fundamental, tone

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "nahla_chain.sv"
BENCH = ROOT / "model" / "nahla_chain_tb.sv"
CUBIC = ROOT / "model" / "tests" / "cubic_chain.sv"

# A linear chain: |Zin / (Zout + Zin)| = |25 - 10j| / 50, so S21 = 2 * 0.8 * 0.5385 * 10 * 0.5
LINEAR = {
    "input_gain": 0.8, "input_zout_re": 25.0, "input_zout_im": 10.0, "input_noise_w_hz": 4.0e-21,
    "amplifier_zin_re": 25.0, "amplifier_zin_im": -10.0, "amplifier_noise_w_hz": 8.0e-21,
    "stage1_gain": 10.0, "stage1_vsat": 1e6, "stage2_gain": 0.5, "stage2_vsat": 1e6,
    "det_v0": 0.3, "det_slope_v_w": 1000.0, "det_psat_w": 1.0, "det_tau_s": 2e-8,
}


def compile_bench(folder, *sources):
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    return binary


def run_bench(binary, *arguments):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


def write_parameters(path, values, extra=""):
    path.write_text("# test\n" + "".join(f"{name} {value!r}\n" for name, value in values.items()) + extra)
    return path


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model"), MODEL, BENCH)


@pytest.fixture(scope="module")
def cubic_binary(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("cubic"), CUBIC, BENCH)


# The SystemVerilog model

def test_linear_chain_gives_its_gain(model_binary, tmp_path):
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', LINEAR)}")
    assert result.returncode == 0, result.stdout + result.stderr
    expected = 20 * math.log10(2 * 0.8 * abs(25 - 10j) / 50 * 10 * 0.5)
    assert figures["s21_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["s21_equation_db"] == pytest.approx(expected, abs=1e-6)


def test_noise_figure_is_friis(model_binary, tmp_path):
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', LINEAR)}")
    assert result.returncode == 0
    kt0 = 1.380649e-23 * 290
    available_gain = 0.8 ** 2 * 50 / 25
    expected = 10 * math.log10(1 + 4.0e-21 / kt0 + 8.0e-21 / (kt0 * available_gain))
    assert figures["nf_db"] == pytest.approx(expected, abs=1e-4)


def test_detector_rise_follows_its_law(model_binary, tmp_path):
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', LINEAR)}")
    assert result.returncode == 0
    gain = 0.8 * abs(25 - 10j) / 50 * 10 * 0.5

    def level(dbm):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10)) * gain
        power = amplitude ** 2 / 2 / 50
        return 0.3 + 1000 * power / (1 + power / 1.0)

    assert figures["det_low_v"] == pytest.approx(level(-30), rel=1e-3)
    assert figures["det_rise_mv"] == pytest.approx(1000 * (level(-20) - level(-30)), rel=5e-3)


@pytest.mark.parametrize("a1, a3", [(3.0, -40.0), (3.0, 40.0), (0.5, -2.0)])
def test_cubic_gives_textbook_iip3_in_both_tone_orders(cubic_binary, a1, a3):
    result, figures = run_bench(cubic_binary, f"+a1={a1}", f"+a3={a3}")
    assert result.returncode == 0, result.stdout + result.stderr
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    expected = 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["iip3_swapped_dbm"] == pytest.approx(expected, abs=0.02)


def test_tanh_stage_gives_its_iip3(model_binary, tmp_path):
    # tanh(u) = u - u^3 / 3, so A_IIP3 at the source is 2 vsat / (total gain) for one stage
    values = dict(LINEAR, stage2_vsat=0.05)
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', values)}",
                                "+tone_dbm=-60")
    assert result.returncode == 0
    first = 0.8 * abs(25 - 10j) / 50 * 10
    amplitude = 2 * 0.05 / 0.5 / first
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3), abs=0.05)


def test_missing_parameter_file_fails(model_binary, tmp_path):
    result, figures = run_bench(model_binary, f"+nahla_params={tmp_path / 'absent'}")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
    assert "s21_db" not in figures


@pytest.mark.parametrize("name, line", [
    ("garbled value", "stage2_gain 0.5x\n"),
    ("word for a value", "stage2_gain half\n"),
    ("unknown name", "stage3_gain 1\n"),
])
def test_garbled_parameter_file_fails(model_binary, tmp_path, name, line):
    values = {key: value for key, value in LINEAR.items() if key != "stage2_gain"}
    path = write_parameters(tmp_path / "p", values, line)
    result, figures = run_bench(model_binary, f"+nahla_params={path}")
    assert result.returncode != 0, name
    assert "s21_db" not in figures


def test_parameter_file_missing_an_entry_fails(model_binary, tmp_path):
    values = {key: value for key, value in LINEAR.items() if key != "det_tau_s"}
    result, _ = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', values)}")
    assert result.returncode != 0
    assert "lacks det_tau_s" in result.stdout + result.stderr


def test_repeated_entry_fails(model_binary, tmp_path):
    path = write_parameters(tmp_path / "p", LINEAR, "stage1_gain 12\n")
    result, _ = run_bench(model_binary, f"+nahla_params={path}")
    assert result.returncode != 0


def test_no_parameter_file_fails(model_binary):
    result, _ = run_bench(model_binary)
    assert result.returncode != 0


# Measurements and fits of the block runs

def test_tone_reads_its_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(1)
    time = np.linspace(0, 20e-9, 8001)
    time[1:-1] += rng.uniform(-0.8e-12, 0.8e-12, 7999)
    wave = 0.3 * np.sin(2 * np.pi * 2.44e9 * time + 0.4) + 0.1 * np.sin(2 * np.pi * 4.88e9 * time) + 0.2
    assert tone(time, wave, 2.44e9, 5e-9, 20e-9) == pytest.approx(0.3, rel=2e-3)
    assert tone(time, 2 * wave, 2.44e9, 5e-9, 20e-9) == pytest.approx(0.6, rel=2e-3)


def test_tone_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(FitError):
        tone(time, np.sin(2 * np.pi * 2.44e9 * time), 2.44e9, 5e-9, 12e-9)


def test_knee_fit_recovers_a_known_knee():
    gain, vsat = 20.0, 0.4
    inputs = np.array([0.001, 0.005, 0.01, 0.02, 0.04])
    outputs = vsat * tanh_fundamental(gain * inputs / vsat) * gain * inputs / vsat
    result = fit_knee(inputs, outputs, gain)
    assert result["vsat"] == pytest.approx(vsat, rel=1e-3)
    assert result["rms_db"] < 1e-3


def test_knee_fit_is_set_by_the_knee_not_the_gain():
    inputs = np.array([0.001, 0.005, 0.01, 0.02, 0.04])
    soft = 0.4 * tanh_fundamental(20 * inputs / 0.4) * 20 * inputs / 0.4
    hard = 0.2 * tanh_fundamental(20 * inputs / 0.2) * 20 * inputs / 0.2
    assert fit_knee(inputs, hard, 20)["vsat"] < fit_knee(inputs, soft, 20)["vsat"]


def test_knee_fit_refuses_falling_steps():
    with pytest.raises(FitError):
        fit_knee([0.02, 0.01, 0.03], [0.4, 0.2, 0.5], 20)


def test_detector_fit_recovers_its_law():
    powers = np.array([0.0, 5e-5, 1.2e-4, 2.5e-4])
    levels = 0.35 + 900 * powers / (1 + powers / 4e-3)
    result = fit_detector(powers, levels)
    assert result["v0"] == pytest.approx(0.35)
    assert result["slope"] == pytest.approx(900, rel=1e-6)
    assert result["psat"] == pytest.approx(4e-3, rel=1e-6)


def test_detector_fit_refuses_a_falling_level():
    with pytest.raises(FitError):
        fit_detector([0.0, 5e-5, 1e-4], [0.35, 0.30, 0.40])
