import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.fit import (FitError, cubic_terms, fit_detector, fit_knee, knee, knee_rms_db, tanh_fundamental,
                       tone)
from rf.twotone import phasor

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "nahla_chain.sv"
BENCH = ROOT / "model" / "nahla_chain_tb.sv"
CUBIC = ROOT / "model" / "tests" / "cubic_chain.sv"

# A linear chain: S21 = 2 * 0.4 * 10 * 0.5
LINEAR = {
    "input_gain": 0.4, "input_noise_w_hz": 4.0e-21, "amplifier_noise_w_hz": 8.0e-21,
    "stage1_gain": 10.0, "stage1_c3": 0.0, "stage2_gain": 0.5, "stage2_c3": 0.0,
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
    expected = 20 * math.log10(2 * 0.4 * 10 * 0.5)
    assert figures["s21_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["s21_equation_db"] == pytest.approx(expected, abs=1e-6)


def test_noise_figure_adds_both_blocks_at_the_source(model_binary, tmp_path):
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', LINEAR)}")
    assert result.returncode == 0
    kt0 = 1.380649e-23 * 290
    expected = 10 * math.log10(1 + (4.0e-21 + 8.0e-21) / kt0)
    assert figures["nf_db"] == pytest.approx(expected, abs=1e-4)


def test_detector_rise_follows_its_law(model_binary, tmp_path):
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', LINEAR)}")
    assert result.returncode == 0
    gain = 0.4 * 10 * 0.5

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
    assert figures["iip3_small_dbm"] == pytest.approx(expected, abs=0.02)


def source_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def test_stage_gives_the_iip3_of_its_third_order_term(model_binary, tmp_path):
    # A stage x - c3 x^3 has its IIP3 at an input amplitude of sqrt(4 / (3 c3)),
    # here at D1, referred to the EMF through the input network and stage 1
    values = dict(LINEAR, stage2_c3=40.0)
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', values)}",
                                "+tone_dbm=-60")
    assert result.returncode == 0, result.stdout + result.stderr
    in_front = 0.4 * 10
    expected = source_dbm(math.sqrt(4 / (3 * 40.0)) / in_front)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["iip3_swapped_dbm"] == pytest.approx(expected, abs=0.02)


def test_iip3_at_the_given_tone_level(model_binary, tmp_path):
    # Near its knee a tanh stage reads a higher IIP3 than its third-order
    # term gives; the same record of 8000 samples worked out here
    values = dict(LINEAR, stage2_c3=40.0)
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', values)}",
                                "+tone_dbm=-30")
    assert result.returncode == 0, result.stdout + result.stderr
    in_front = 0.4 * 10
    knee_v = 1 / math.sqrt(3 * 40.0)
    sample = np.arange(8000)
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (-30 / 10))
    source = amplitude * (np.sin(2 * np.pi * 488 * sample / 8000) + np.sin(2 * np.pi * 489 * sample / 8000))
    spectrum = np.abs(np.fft.rfft(0.5 * knee_v * np.tanh(in_front * source / knee_v)))
    expected = -30 + 10 * math.log10(spectrum[488] / max(spectrum[487], spectrum[490]))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["iip3_dbm"] > figures["iip3_small_dbm"] + 1


def test_stages_add_their_third_order_terms(model_binary, tmp_path):
    # Referred to G1 the chain's term is c3_1 + A_1^2 c3_2, both compressing
    values = dict(LINEAR, stage1_c3=30.0, stage2_c3=0.5)
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', values)}",
                                "+tone_dbm=-60")
    assert result.returncode == 0, result.stdout + result.stderr
    transfer = 0.4
    expected = source_dbm(math.sqrt(4 / (3 * (30.0 + 10.0 ** 2 * 0.5))) / transfer)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)


def test_stage_compresses_as_a_tanh_of_its_knee(model_binary, tmp_path):
    # At -20 dBm stage 2 is driven well past its knee, and the detector takes
    # the power of the whole limited wave into 50 ohm
    values = dict(LINEAR, stage2_c3=40.0)
    result, figures = run_bench(model_binary, f"+nahla_params={write_parameters(tmp_path / 'p', values)}")
    assert result.returncode == 0
    in_front = 0.4 * 10
    drive = math.sqrt(8 * 50 * 1e-3 * 10 ** (-20 / 10)) * in_front
    knee_v = 1 / math.sqrt(3 * 40.0)
    theta = (np.arange(1024) + 0.5) * 2 * math.pi / 1024
    power = np.mean((0.5 * knee_v * np.tanh(drive * np.sin(theta) / knee_v)) ** 2) / 50
    assert drive > 2.5 * knee_v
    assert figures["det_high_v"] == pytest.approx(0.3 + 1000 * power / (1 + power), rel=2e-3)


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


def test_expanding_stage_is_refused(model_binary, tmp_path):
    path = write_parameters(tmp_path / "p", dict(LINEAR, stage1_c3=-5.0))
    result, figures = run_bench(model_binary, f"+nahla_params={path}")
    assert result.returncode != 0
    assert "out of range" in result.stdout + result.stderr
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


# Third-order terms from two-tone phasors

TONES = (2.440e9, 2.445e9, 2.435e9, 2.450e9)


def two_tones(level, span=200e-9, step=2e-12):
    time = 120e-9 + step * np.arange(round(span / step))
    return time, level * np.sin(2 * np.pi * TONES[0] * time + 0.3) + level * np.sin(2 * np.pi * TONES[1] * time - 1.2)


def phasors(time, wave):
    return [phasor(time, wave, frequency) for frequency in TONES]


@pytest.mark.parametrize("a1, a3", [(20.0, -8000.0), (20.0, 8000.0), (-0.4, 2.0)])
def test_cubic_term_of_a_memoryless_stage(a1, a3):
    time, x = two_tones(1e-3)
    low, high = cubic_terms(phasors(time, x), phasors(time, a1 * x + a3 * x ** 3))
    assert low == pytest.approx(-a3 / a1, rel=2e-3)
    assert high == pytest.approx(-a3 / a1, rel=2e-3)


def test_cubic_term_after_a_delay():
    # A delay after the stage turns each phasor but leaves the term real
    time, x = two_tones(1e-3)
    later = 0.1e-9
    y = [value * np.exp(-2j * np.pi * frequency * later)
         for value, frequency in zip(phasors(time, 20 * x - 4000 * x ** 3), TONES)]
    for term in cubic_terms(phasors(time, x), y):
        assert abs(term) == pytest.approx(200, rel=2e-3)
        assert abs(np.angle(term)) < 0.01


def test_second_stage_term_without_the_first_stage_products():
    # Stage 1 is 20 (x - 300 x^3), stage 2 is 0.3 (d - 2 d^3). Referred to D1,
    # the products at RFOUT amount to 2 + 300 / 20^2; stage 2's own term is 2.
    time, x = two_tones(1e-3)
    d = 20 * (x - 300 * x ** 3)
    out = 0.3 * (d - 2 * d ** 3)
    own = cubic_terms(phasors(time, d), phasors(time, out), carried=True)
    every = cubic_terms(phasors(time, d), phasors(time, out))
    assert own == pytest.approx((2.0, 2.0), rel=5e-3)
    assert every == pytest.approx((2.0 + 300 / 400, 2.0 + 300 / 400), rel=5e-3)
    assert cubic_terms(phasors(time, x), phasors(time, d)) == pytest.approx((300, 300), rel=5e-3)


def test_unequal_products_give_their_own_terms():
    time, x = two_tones(1e-3)
    y = phasors(time, 20 * x - 4000 * x ** 3)
    y[3] *= 1.5
    low, high = cubic_terms(phasors(time, x), y)
    assert abs(low) == pytest.approx(200, rel=2e-3)
    assert abs(high) == pytest.approx(300, rel=2e-3)


def test_tanh_stage_gives_back_its_knee():
    time, x = two_tones(2e-3)
    knee_v = 0.05
    low, high = cubic_terms(phasors(time, x), phasors(time, 20 * knee_v * np.tanh(x / knee_v)))
    assert knee(abs(low)) == pytest.approx(knee_v, rel=5e-3)
    assert knee(1 / (3 * knee_v ** 2)) == pytest.approx(knee_v, rel=1e-12)


def test_knee_needs_a_compressing_term():
    with pytest.raises(FitError):
        knee(0.0)
    with pytest.raises(FitError):
        knee(-3.0)


def test_cubic_terms_need_both_tones():
    with pytest.raises(FitError):
        cubic_terms([1e-3, 0, 0, 0], [2e-2, 1e-2, 1e-6, 1e-6])


def test_knee_misfit_of_its_own_compression_is_zero():
    inputs = np.array([0.001, 0.005, 0.01, 0.02, 0.04])
    outputs = 20 * 0.02 * tanh_fundamental(inputs / 0.02) * inputs / 0.02
    assert knee_rms_db(inputs, outputs, 0.02) < 1e-9
    assert knee_rms_db(inputs, outputs, 0.01) > 1
