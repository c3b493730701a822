import math

import numpy as np
import pytest

from rf.readers import RfError
from rf.tests.support import run_ngspice, run_script
from rf.tests.test_cli import assert_fails, figures
from rf.twotone import from_raw, measure

F1 = 2.440e9
F2 = 2.445e9
R0 = 50.0


def emf(dbm):
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (dbm / 10))


def intercept_dbm(a1, a3):
    """IIP3 of y = a1 x + a3 x^3, x the EMF: A = sqrt(4/3 |a1 / a3|), available power A^2 / 8 R0."""
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * R0) / 1e-3)


def measured_dbm(a1, a3, tone_dbm):
    """What the reader must give at a finite level, where the fundamental carries 9/4 a3 A^3 as well."""
    amplitude = emf(tone_dbm)
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * a3 * amplitude ** 3
    return tone_dbm + 10 * math.log10(abs(fundamental / product))


def record(tone_dbm, span=200e-9, step=2e-12, closed=True, second_db=0.0):
    """Time and EMF of two tones, the second at an odd phase, from 120 ns on."""
    count = round(span / step) + (1 if closed else 0)
    time = 120e-9 + step * np.arange(count)
    source = (emf(tone_dbm) * np.sin(2 * np.pi * F1 * time)
              + emf(tone_dbm + second_db) * np.sin(2 * np.pi * F2 * time + 0.7))
    return time, source


def cubic(a1, a3, source):
    return a1 * source + a3 * source ** 3


# Known answers

@pytest.mark.parametrize("a1, a3", [(2.0, -50.0), (2.0, 50.0), (0.5, -2.0), (-3.0, 40.0)])
def test_cubic_gives_its_intercept(a1, a3):
    time, source = record(-30)
    result = measure(time, source, cubic(a1, a3, source), F1, F2)
    assert result.iip3_dbm == pytest.approx((measured_dbm(a1, a3, -30),) * 2, abs=1e-3)
    assert result.iip3_worst_dbm == pytest.approx(measured_dbm(a1, a3, -30), abs=1e-3)


@pytest.mark.parametrize("a1, a3", [(2.0, -50.0), (0.5, -2.0)])
def test_cubic_far_below_its_intercept_gives_the_textbook_figure(a1, a3):
    time, source = record(-70)
    result = measure(time, source, cubic(a1, a3, source), F1, F2)
    assert result.iip3_worst_dbm == pytest.approx(intercept_dbm(a1, a3), abs=0.01)


def test_input_level_and_gain():
    # Available power from the EMF into 50 ohm, output power into the 50 ohm load
    time, source = record(-30)
    result = measure(time, source, cubic(2.0, -1e-3, source), F1, F2)
    assert result.pin_dbm == pytest.approx(-30, abs=1e-6)
    assert result.gain_db == pytest.approx(20 * math.log10(2 * 2.0), abs=1e-4)
    assert result.output_dbm == pytest.approx((-30 + 20 * math.log10(4),) * 2, abs=1e-4)


def test_both_tone_orders_agree():
    time, source = record(-30)
    output = cubic(2.0, -50.0, source) + 1e-4 * np.sin(2 * np.pi * (2 * F2 - F1) * time)
    forward = measure(time, source, output, F1, F2)
    backward = measure(time, source, output, F2, F1)
    assert backward.iip3_dbm == pytest.approx(forward.iip3_dbm, abs=1e-9)
    assert backward.im3_dbm == pytest.approx(forward.im3_dbm, abs=1e-9)
    assert backward.output_dbm == pytest.approx(forward.output_dbm, abs=1e-9)


@pytest.mark.parametrize("lower, upper", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_unequal_products_give_the_worst(lower, upper):
    # Gains of 2 and 3 and products set apart, so each product must pair with
    # the tone next to it
    time, source = record(-30)
    amplitude = emf(-30)
    output = (2 * amplitude * np.sin(2 * np.pi * F1 * time) + 3 * amplitude * np.sin(2 * np.pi * F2 * time + 0.7)
              + lower * np.sin(2 * np.pi * (2 * F1 - F2) * time + 0.2)
              + upper * np.sin(2 * np.pi * (2 * F2 - F1) * time - 1.1))
    result = measure(time, source, output, F1, F2)
    expected = (-30 + 10 * math.log10(2 * amplitude / lower), -30 + 10 * math.log10(3 * amplitude / upper))
    assert result.iip3_dbm == pytest.approx(expected, abs=1e-6)
    assert result.im3_dbm == pytest.approx(tuple(10 * math.log10(value ** 2 / (2 * R0) / 1e-3)
                                                 for value in (lower, upper)), abs=1e-6)
    assert result.iip3_worst_dbm == pytest.approx(min(expected), abs=1e-6)


def test_open_and_closed_records_agree():
    # A record written with both of its ends repeats its first sample
    time, source = record(-30)
    closed = measure(time, source, cubic(2.0, -50.0, source), F1, F2)
    time, source = record(-30, closed=False)
    unclosed = measure(time, source, cubic(2.0, -50.0, source), F1, F2)
    assert unclosed.iip3_dbm == pytest.approx(closed.iip3_dbm, abs=1e-6)


# Records that give no figure

@pytest.mark.parametrize("span", [210e-9, 100e-9, 199e-9])
def test_record_not_on_whole_bins_fails(span):
    time, source = record(-30, span=span)
    with pytest.raises(RfError, match="not a whole number"):
        measure(time, source, cubic(2.0, -50.0, source), F1, F2)


def test_non_uniform_record_fails():
    time, source = record(-30)
    time[1:-1] += np.random.default_rng(3).uniform(-0.1e-12, 0.1e-12, len(time) - 2)
    with pytest.raises(RfError, match="not uniformly sampled"):
        measure(time, source, cubic(2.0, -50.0, source), F1, F2)


@pytest.mark.parametrize("second_db", [0.5, -0.5])
def test_tones_of_unequal_level_fail(second_db):
    time, source = record(-30, second_db=second_db)
    with pytest.raises(RfError, match="differ in level"):
        measure(time, source, cubic(2.0, -50.0, source), F1, F2)


def test_source_of_other_tones_fails():
    time, source = record(-30)
    other = emf(-30) * (np.sin(2 * np.pi * 2.400e9 * time) + np.sin(2 * np.pi * 2.405e9 * time + 0.7))
    with pytest.raises(RfError, match="carry .* of the source's power"):
        measure(time, other, cubic(2.0, -50.0, other), F1, F2)


def test_record_with_a_value_not_finite_fails():
    time, source = record(-30)
    output = cubic(2.0, -50.0, source)
    output[5000] = np.nan
    with pytest.raises(RfError, match="not finite"):
        measure(time, source, output, F1, F2)


def test_vectors_of_unequal_length_fail():
    time, source = record(-30)
    with pytest.raises(RfError, match="differ in length"):
        measure(time, source[:-1], cubic(2.0, -50.0, source), F1, F2)


def test_equal_tones_fail():
    time, source = record(-30)
    with pytest.raises(RfError, match="two different"):
        measure(time, source, cubic(2.0, -50.0, source), F1, F1)


# Through ngspice: a behavioural cubic, recorded and linearized as the bench does

@pytest.fixture(scope="module")
def cubic_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic_twotone")
    return run_ngspice("cubic_twotone.sp", folder, ["twotone.raw"])[0]


def test_cubic_through_ngspice(cubic_raw):
    result = from_raw(cubic_raw, F1, F2)
    assert result.pin_dbm == pytest.approx(-30, abs=0.005)
    assert result.iip3_dbm == pytest.approx((measured_dbm(2, -50, -30),) * 2, abs=0.01)


def test_post_script_prints_the_figures(cubic_raw, signoff_dir):
    (signoff_dir / "twotone.raw").write_bytes(cubic_raw.read_bytes())
    result = run_script("rf.twotone_figures", signoff_dir, "--centre")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm", "gain_db",
                            "im3_low_dbm", "im3_high_dbm"]
    assert values["iip3_dbm"] == pytest.approx(measured_dbm(2, -50, -30), abs=0.01)
    assert values["gain_db"] == pytest.approx(20 * math.log10(2 * (2 + 9 / 4 * -50 * emf(-30) ** 2)), abs=0.01)


def test_raw_without_the_source_fails(cubic_raw):
    with pytest.raises(RfError, match="lacks v\\(tone1\\)"):
        from_raw(cubic_raw, F1, F2, source="v(tone1)")


def test_ac_raw_fails(attenuator_noise):
    with pytest.raises(RfError, match="complex"):
        from_raw(attenuator_noise / "ac.raw", F1, F2, source="v(rfout)")


def test_missing_raw_fails(signoff_dir):
    with pytest.raises(RfError, match="cannot be read"):
        from_raw(signoff_dir / "twotone.raw", F1, F2)
    assert_fails(run_script("rf.twotone_figures", signoff_dir, "--centre"))


def test_empty_raw_fails(signoff_dir):
    (signoff_dir / "twotone.raw").write_bytes(b"")
    with pytest.raises(RfError, match="empty"):
        from_raw(signoff_dir / "twotone.raw", F1, F2)
    assert_fails(run_script("rf.twotone_figures", signoff_dir, "--centre"))


@pytest.mark.parametrize("damage", ["cut", "flags", "points"])
def test_garbled_raw_fails(cubic_raw, signoff_dir, damage):
    data = cubic_raw.read_bytes()
    if damage == "cut":
        data = data[: len(data) // 2]
    elif damage == "flags":
        assert b"Flags: real" in data
        data = data.replace(b"Flags: real", b"Flags: rea1", 1)
    else:
        assert b"No. Points: 100001" in data
        data = data.replace(b"No. Points: 100001", b"No. Points: 200001", 1)
    (signoff_dir / "twotone.raw").write_bytes(data)
    with pytest.raises(RfError):
        from_raw(signoff_dir / "twotone.raw", F1, F2)
    assert_fails(run_script("rf.twotone_figures", signoff_dir, "--centre"))


# The bench's four pairs: a cubic of its own at each, run as the bench runs them

PAIR_CUBES = {"": -50, "2g4": -80, "2g475": -120, "1g9": -400}
PAIR_TONES = {"": (2.440e9, 2.445e9), "2g4": (2.400e9, 2.405e9), "2g475": (2.475e9, 2.480e9),
              "1g9": (1.900e9, 1.905e9)}


def swap_band_edges(text):
    assert text.count("alterparam a3=-80") == 1 and text.count("alterparam a3=-120") == 1
    return text.replace("a3=-80", "a3=swap").replace("a3=-120", "a3=-80").replace("a3=swap", "a3=-120")


@pytest.fixture(scope="module", params=["upper edge worst", "lower edge worst"])
def pairs_run(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic_pairs")
    swapped = request.param == "lower edge worst"
    run_ngspice("cubic_twotone_pairs.sp", folder,
                ["twotone.raw", "twotone_2g4.raw", "twotone_2g475.raw", "twotone_1g9.raw"],
                edit=swap_band_edges if swapped else None)
    cubes = dict(PAIR_CUBES, **({"2g4": -120, "2g475": -80} if swapped else {}))
    return folder, cubes


def test_pairs_through_ngspice(pairs_run):
    folder, cubes = pairs_run
    for tag, (f1, f2) in PAIR_TONES.items():
        result = from_raw(folder / (f"twotone_{tag}.raw" if tag else "twotone.raw"), f1, f2)
        assert result.iip3_dbm == pytest.approx((measured_dbm(2, cubes[tag], -30),) * 2, abs=0.01)


def test_post_script_prints_every_pair(pairs_run):
    folder, cubes = pairs_run
    result = run_script("rf.twotone_figures", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    tagged = [f"{stem}_{tag}_{unit}" for tag in ["2g4", "2g475", "1g9"]
              for stem, unit in [("iip3", "dbm"), ("iip3", "low_dbm"), ("iip3", "high_dbm"), ("pin", "dbm"),
                                 ("gain", "db")]]
    assert list(values) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm", "gain_db", "im3_low_dbm",
                            "im3_high_dbm", *tagged, "iip3_band_dbm", "iip3_band_ghz"]
    assert values["iip3_dbm"] == pytest.approx(measured_dbm(2, cubes[""], -30), abs=0.01)
    for tag in ["2g4", "2g475", "1g9"]:
        assert values[f"iip3_{tag}_dbm"] == pytest.approx(measured_dbm(2, cubes[tag], -30), abs=0.01)
        assert values[f"pin_{tag}_dbm"] == pytest.approx(-30, abs=0.01)

    # The pair below the band is the worst of all and must stay out of the band's figure
    worst = min(["", "2g4", "2g475"], key=lambda tag: measured_dbm(2, cubes[tag], -30))
    assert values["iip3_band_dbm"] == pytest.approx(measured_dbm(2, cubes[worst], -30), abs=0.01)
    assert values["iip3_band_ghz"] == pytest.approx(PAIR_TONES[worst][0] / 1e9, abs=1e-6)
    assert values["iip3_1g9_dbm"] < values["iip3_band_dbm"] - 3


def test_centre_alone(pairs_run, signoff_dir):
    folder, cubes = pairs_run
    (signoff_dir / "twotone.raw").write_bytes((folder / "twotone.raw").read_bytes())
    result = run_script("rf.twotone_figures", signoff_dir, "--centre")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm", "gain_db", "im3_low_dbm",
                            "im3_high_dbm"]
    assert values["iip3_dbm"] == pytest.approx(measured_dbm(2, cubes[""], -30), abs=0.01)


@pytest.mark.parametrize("name", ["twotone.raw", "twotone_2g4.raw", "twotone_2g475.raw", "twotone_1g9.raw"])
def test_each_pair_is_needed(pairs_run, signoff_dir, name):
    folder, _ = pairs_run
    for path in folder.glob("twotone*.raw"):
        if path.name != name:
            (signoff_dir / path.name).write_bytes(path.read_bytes())
    result = run_script("rf.twotone_figures", signoff_dir)
    assert_fails(result)
    assert f"{name}: cannot be read" in result.stderr


def test_garbled_pair_fails(pairs_run, signoff_dir):
    folder, _ = pairs_run
    for path in folder.glob("twotone*.raw"):
        data = path.read_bytes()
        if path.name == "twotone_2g475.raw":
            data = data[: len(data) // 2]
        (signoff_dir / path.name).write_bytes(data)
    result = run_script("rf.twotone_figures", signoff_dir)
    assert_fails(result)
    assert "twotone_2g475.raw" in result.stderr


def test_record_of_another_pair_fails(pairs_run, signoff_dir):
    # The 2.440 GHz record in place of the 2.400 GHz one holds no tones at 2.400 and 2.405 GHz
    folder, _ = pairs_run
    for path in folder.glob("twotone*.raw"):
        (signoff_dir / path.name).write_bytes(path.read_bytes())
    (signoff_dir / "twotone_2g4.raw").write_bytes((folder / "twotone.raw").read_bytes())
    result = run_script("rf.twotone_figures", signoff_dir)
    assert_fails(result)
    assert "the tones at 2.400000 and 2.405000 GHz carry" in result.stderr
