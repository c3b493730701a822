import csv
import subprocess
import sys
import tomllib

import pytest

from rf.tests.support import ROOT

# Rows as signoff sim lists them for the sp, noise and twotone_centre benches of
# signoff/package.toml: name, limit, unit, and whether a figure above the limit holds
LIMITS = [("s21", 11, "dB", True), ("nf", 5, "dB", False), ("s11", -10, "dB", False),
          ("mu", 1, "", True), ("s22", -10, "dB", False), ("s21_band", 11, "dB", True),
          ("s21_peak", 1.5, "dB", False), ("s21_reject", 3, "dB", True), ("nf_band", 5, "dB", False),
          ("iip3_centre", -10, "dBm", True)]

GOOD = {"s21": 18.0, "nf": 3.4, "s11": -20.0, "mu": 1.2, "s22": -15.0, "s21_band": 17.5, "s21_peak": 0.5,
        "s21_reject": 6.5, "nf_band": 3.6, "iip3_centre": -7.5}


def signoff_form(setting):
    """The setting as signoff writes it in values.csv: sorted by name, a plain number as a float."""
    words = []
    for word in sorted(setting.split(",")):
        name, _, value = word.partition("=")
        words.append(f"{name}={value if value.endswith('n') else float(value)}")
    return " ".join(words)


def sweep_run(folder, setting, figures):
    """Write the spec folder of one signoff sim run; figures maps row -> corner -> value."""
    spec = folder / setting.replace("=", "_").replace(",", "_") / "spec"
    spec.mkdir(parents=True)
    at = signoff_form(setting)
    values = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row, limit, unit, above in LIMITS:
        corners = figures[row]
        for corner, value in corners.items():
            values.append(f"{row},{corner} {at},{value},{unit},schematic")
        corner = (min if above else max)(corners, key=corners.get)
        worst = corners[corner]
        met = worst >= limit if above else worst <= limit
        bound = f"at least {limit}" if above else f"at most {limit}"
        table.append(f"| about {row} | {bound} | {worst:.5g} | {unit} | {corner} {at} | "
                     f"{min(corners.values()):.5g} | {max(corners.values()):.5g} | "
                     f"{'met' if met else 'missed'} on the schematic |")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")


def at_corners(**corners):
    """Figures at each corner: GOOD, with the given rows changed there."""
    return {row: {corner: changes.get(row, value) for corner, changes in corners.items()}
            for row, value in GOOD.items()}


def gather(folder, corners, settings, *extra):
    return subprocess.run([sys.executable, "benches/package_sweep.py", str(folder), "--corners", *corners,
                           "--settings", *settings, *extra], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def lines_of(result, setting):
    return [line.split() for line in result.stdout.splitlines() if line.startswith(setting + " ")]


def test_known_sweep(tmp_path):
    sweep_run(tmp_path, "lvss=0.2n", at_corners(tt={}, ss_hot={"nf": 4.3}))
    sweep_run(tmp_path, "lvss=0.3n", at_corners(tt={"s11": -11.0}, ss_hot={"mu": 1.05}))
    sweep_run(tmp_path, "lvss=0.4n", at_corners(tt={"s22": -9.0}, ss_hot={}))
    sweep_run(tmp_path, "lvdd=1.5n,lvss=0.45n", at_corners(tt={"s21": 10.5}, ss_hot={"iip3_centre": -10.5}))
    result = gather(tmp_path, ["tt", "ss_hot"],
                    ["lvss=0.2n", "lvss=0.3n", "lvss=0.4n", "lvdd=1.5n,lvss=0.45n"])
    assert result.returncode == 0, result.stderr
    assert lines_of(result, "lvss=0.2n") == [["lvss=0.2n", "18.00", "tt", "17.50", "tt", "-20.00", "tt",
                                             "-15.00", "tt", "1.20", "tt", "4.30", "ss_hot", "3.60", "tt",
                                             "-7.50", "tt", "none", "none"]]
    assert lines_of(result, "lvss=0.3n")[0][-3:] == ["none", "s11,", "mu"]
    assert lines_of(result, "lvss=0.4n")[0][-2:] == ["s22", "none"]
    heavy = lines_of(result, "lvdd=1.5n")[0]
    assert heavy[:4] == ["lvdd=1.5n", "lvss=0.45n", "10.50", "tt"]
    assert heavy[16:18] == ["-10.50", "ss_hot"]
    assert heavy[-3:] == ["s21,", "iip3_centre", "none"]
    assert "S21 at least 11 dB" in result.stdout and "mu at least 1," in result.stdout
    assert "IIP3 at least -10 dBm" in result.stdout
    assert "Every row holds at every corner with lvss at 0.2 to 0.3 nH." in result.stdout


@pytest.mark.parametrize("row, value", [("s21_peak", 2.5), ("s21_reject", 1.0)])
def test_rows_outside_the_table_count(tmp_path, row, value):
    sweep_run(tmp_path, "kbond=0.2", at_corners(tt={}, ss_hot={row: value}))
    result = gather(tmp_path, ["tt", "ss_hot"], ["kbond=0.2"])
    assert result.returncode == 0, result.stderr
    assert lines_of(result, "kbond=0.2")[0][-2:] == [row, "none"]
    assert "No step of kbond (0.2) holds every row." in result.stdout


def test_settings_as_signoff_writes_them(tmp_path):
    setting = "lvdd=1.5n,lvss=0.45n,lvssin=0.75n,kbond=0.5,lpaddle=0.2n"
    sweep_run(tmp_path, setting, at_corners(tt={}))
    sweep_run(tmp_path, "kbond=0", at_corners(tt={}))
    values = (tmp_path / "kbond_0" / "spec" / "values.csv").read_text()
    assert "tt kbond=0.0," in values
    assert "kbond=0.5 lpaddle=0.2n lvdd=1.5n lvss=0.45n lvssin=0.75n" in \
        (tmp_path / "lvdd_1.5n_lvss_0.45n_lvssin_0.75n_kbond_0.5_lpaddle_0.2n" / "spec" / "values.csv").read_text()
    result = gather(tmp_path, ["tt"], [setting, "kbond=0"])
    assert result.returncode == 0, result.stderr
    assert lines_of(result, "lvdd=1.5n")[0][-2:] == ["none", "none"]


def test_steps_without_a_unit(tmp_path):
    for step in ["0", "0.1", "0.3"]:
        sweep_run(tmp_path, f"kbond={step}", at_corners(tt={}))
    sweep_run(tmp_path, "kbond=0.5", at_corners(tt={"mu": 0.95}))
    result = gather(tmp_path, ["tt"], ["kbond=0", "kbond=0.1", "kbond=0.3", "kbond=0.5"])
    assert result.returncode == 0, result.stderr
    assert "Every row holds at every corner with kbond at 0 to 0.3." in result.stdout


def test_steps_with_and_without_a_unit_fail(tmp_path):
    sweep_run(tmp_path, "lpaddle=0", at_corners(tt={}))
    sweep_run(tmp_path, "lpaddle=0.1n", at_corners(tt={}))
    result = gather(tmp_path, ["tt"], ["lpaddle=0", "lpaddle=0.1n"])
    assert result.returncode == 1
    assert "the steps of lpaddle are given both with and without nH" in result.stderr


def test_every_figure_in_the_csv(tmp_path):
    sweep_run(tmp_path, "lpaddle=0n", at_corners(tt={"nf": 3.1}, ss_hot={"nf": 4.2}))
    sweep_run(tmp_path, "lpaddle=0.2n", at_corners(tt={"iip3_centre": -8.25}, ss_hot={}))
    result = gather(tmp_path, ["tt", "ss_hot"], ["lpaddle=0n", "lpaddle=0.2n"], "--csv", tmp_path / "all.csv")
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "all.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    assert len(lines) == 2 * 2 * len(LIMITS)
    found = {(line["setting"], line["corner"], line["row"]): float(line["value"]) for line in lines}
    assert found[("lpaddle=0n", "tt", "nf")] == 3.1
    assert found[("lpaddle=0n", "ss_hot", "nf")] == 4.2
    assert found[("lpaddle=0.2n", "tt", "iip3_centre")] == -8.25
    assert found[("lpaddle=0.2n", "ss_hot", "s21_peak")] == 0.5


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_worst_in_either_order(tmp_path, order):
    figures = {"tt": {"s21": 15.0, "s21_band": 14.0, "s11": -18.0, "mu": 1.3, "nf": 3.1, "nf_band": 3.9,
                      "iip3_centre": -8.0},
               "ss_hot": {"s21": 14.0, "s21_band": 14.5, "s11": -19.0, "mu": 1.25, "nf": 4.2, "nf_band": 3.8,
                          "iip3_centre": -7.0}}
    sweep_run(tmp_path, "lvdd=0n", at_corners(**{corner: figures[corner] for corner in order}))
    result = gather(tmp_path, order, ["lvdd=0n"])
    assert result.returncode == 0, result.stderr
    cells = lines_of(result, "lvdd=0n")[0]
    assert cells[1:17] == ["14.00", "ss_hot", "14.00", "tt", "-18.00", "tt", "-15.00", order[0],
                           "1.25", "ss_hot", "4.20", "ss_hot", "3.90", "tt", "-8.00", "tt"]


def test_no_step_holds(tmp_path):
    sweep_run(tmp_path, "lvdd=0n", at_corners(tt={"mu": 0.9}))
    sweep_run(tmp_path, "lvdd=2n", at_corners(tt={"s11": -8.0}))
    result = gather(tmp_path, ["tt"], ["lvdd=0n", "lvdd=2n"])
    assert result.returncode == 0, result.stderr
    assert "No step of lvdd (0, 2 nH) holds every row." in result.stdout


def test_missing_run_fails(tmp_path):
    sweep_run(tmp_path, "lvdd=0n", at_corners(tt={}))
    result = gather(tmp_path, ["tt"], ["lvdd=0n", "lvdd=0.25n"])
    assert result.returncode == 1
    assert "lvdd_0.25n/spec/values.csv: cannot be read" in result.stderr
    assert lines_of(result, "lvdd=0.25n")[0][1:3] == ["no", "result"]


def garble_value(spec):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace(",18.0,", ",18.0.1,", 1))


def drop_corner(spec):
    path = spec / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("nf,ss_hot")))


def other_setting(spec):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("lvdd=0n", "lvdd=0.5n"))


def unreadable_setting(spec):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("lvdd=0n", "lvdd=zero", 1))


def disagree(spec):
    path = spec / "table.md"
    path.write_text(path.read_text().replace("| 18 |", "| 17.5 |", 1))


def cut_table(spec):
    path = spec / "table.md"
    path.write_text("".join(path.read_text().splitlines(True)[:4]))


def odd_status(spec):
    path = spec / "table.md"
    path.write_text(path.read_text().replace("met on the schematic", "failed", 1))


def without_iip3(spec):
    for name in ["values.csv", "table.md"]:
        path = spec / name
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "iip3_centre" not in line))


def odd_limit(spec):
    path = spec / "table.md"
    path.write_text(path.read_text().replace("| at most 1.5 |", "| below 1.5 |", 1))


@pytest.mark.parametrize("garble, message", [
    (without_iip3, "no figure of row iip3_centre"),
    (odd_limit, "row s21_peak has the limit 'below 1.5'"),
    (garble_value, "row s21 at tt reads '18.0.1'"),
    (drop_corner, "row nf has no figure at ss_hot"),
    (other_setting, "was run at lvdd=0.5n, not at lvdd=0n"),
    (unreadable_setting, "cannot read the setting 'lvdd=zero'"),
    (disagree, "row s21 reads 17.5 in table.md and 18.0 in values.csv"),
    (cut_table, "values.csv holds 10 rows and table.md 2"),
    (odd_status, "row s21 has the status 'failed'"),
])
def test_garbled_run_fails(tmp_path, garble, message):
    sweep_run(tmp_path, "lvdd=0n", at_corners(tt={}, ss_hot={}))
    garble(tmp_path / "lvdd_0n" / "spec")
    result = gather(tmp_path, ["tt", "ss_hot"], ["lvdd=0n"])
    assert result.returncode == 1
    assert message in result.stderr
    assert "Every row holds" not in result.stdout


# The sweep's one-pair deck

def body(path):
    """Lines of a deck after its title, without comments and blank lines."""
    lines = path.read_text().splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_centre_deck_is_the_first_pair_of_the_twotone_bench():
    bench = body(ROOT / "benches" / "twotone.sp")
    first = bench.index("write twotone.raw v(rfout) v(tone2)")
    assert body(ROOT / "benches" / "twotone_centre.sp") == bench[:first + 1] + [".endc", ".end"]


def test_package_config_adds_to_the_signoff():
    with open(ROOT / "signoff" / "package.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert config["include"] == "signoff/nahla.toml"
    assert [bench["name"] for bench in config["bench"]] == ["twotone_centre"]
    assert [row["figure"] for row in config["spec"]] == ["twotone_centre.iip3_dbm"]


def test_row_at_points_of_its_own(tmp_path):
    """A row that signoff runs at its own supply, as s21_low_supply, is judged there alone."""
    sweep_run(tmp_path, "kbond=0.2", at_corners(tt={}, ff_hot={}))
    spec = tmp_path / "kbond_0.2" / "spec"
    with open(spec / "values.csv", "a") as handle:
        handle.write("s21_low_supply,ff_hot kbond=0.2 vdd=1.7,10.9,dB,schematic\n")
    with open(spec / "table.md", "a") as handle:
        handle.write("| about s21_low_supply | at least 11 | 10.9 | dB | ff_hot kbond=0.2 vdd=1.7 | 10.9 | 10.9 "
                     "| missed on the schematic |\n")
    result = gather(tmp_path, ["tt", "ff_hot"], ["kbond=0.2"])
    assert result.returncode == 0, result.stderr
    assert lines_of(result, "kbond=0.2")[0][-2:] == ["s21_low_supply", "none"]


def test_row_at_another_setting_is_refused(tmp_path):
    sweep_run(tmp_path, "kbond=0.2", at_corners(tt={}))
    spec = tmp_path / "kbond_0.2" / "spec"
    with open(spec / "values.csv", "a") as handle:
        handle.write("s21_low_supply,tt kbond=0.3 vdd=1.7,11.5,dB,schematic\n")
    result = gather(tmp_path, ["tt"], ["kbond=0.2"])
    assert result.returncode != 0
    assert "not at kbond=0.2" in result.stderr + result.stdout
