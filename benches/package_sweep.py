"""Table of the package sweep from the signoff sim run folders of make package-sweep."""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass

# Rows shown in the table, with their column titles. Every other row of the
# runs still counts among the rows missed.
ROWS = [("s21", "S21 (dB)"), ("s21_band", "S21 band (dB)"), ("s11", "S11 (dB)"), ("s22", "S22 (dB)"),
        ("mu", "mu"), ("nf", "NF (dB)"), ("nf_band", "NF band (dB)"), ("iip3_centre", "IIP3 (dBm)")]

# Which end of the corners is the worst, by the limit's words in table.md
PICKS = {"at least": min, "at most": max}

# Design targets beside the limits, which signoff judges
TARGETS = {"s11": (max, -12.0, "S11 at most -12 dB"), "mu": (min, 1.1, "mu at least 1.1")}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class SweepError(Exception):
    pass


@dataclass
class Worst:
    value: float
    corner: str
    met: bool
    limit: str


def run_name(setting):
    """Folder of one setting: lvdd=0.25n gives lvdd_0.25n."""
    return setting.replace("=", "_").replace(",", "_")


# signoff writes the --at values back in its own form (kbond=0 reads
# kbond=0.0) and by name, so settings are compared as numbers
NUMBER = re.compile(r"^(?P<number>[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?)(?P<suffix>meg|[fpnumkg])?$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def assignments(words, where):
    """NAME=VALUE words as a name -> number mapping, with SPICE's suffixes."""
    found = {}
    for word in words:
        name, _, text = word.partition("=")
        match = NUMBER.match(text)
        if not name or not match or name in found:
            raise SweepError(f"{where}: cannot read the setting {word!r}")
        suffix = (match.group("suffix") or "").lower()
        found[name] = float(match.group("number")) * SUFFIXES.get(suffix, 1.0)
    return found


def same_setting(first, second):
    return first.keys() == second.keys() and all(
        math.isclose(first[name], second[name], rel_tol=1e-9, abs_tol=1e-30) for name in first)


def read_values(folder, setting):
    """Figures of one run folder: row -> corner -> value, rows in the order signoff wrote them."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise SweepError(f"{path}: holds no figures")

    # A row with points of its own (the low-supply rows run at vdd=1.7)
    # carries them after the setting; its figures are keyed by corner and
    # point, so that they never stand in for the sweep's own corners
    wanted = assignments(setting.split(","), setting)
    values = {}
    for line in lines:
        row, where = line.get("row"), (line.get("where") or "").split()
        if not row or len(where) < 2:
            raise SweepError(f"{path}: cannot read the line {line}")
        corner, at = where[0], where[1:]
        found = assignments(at, path)
        if not same_setting({name: found[name] for name in wanted if name in found}, wanted):
            raise SweepError(f"{path}: row {row} was run at {' '.join(at)}, not at {setting}")
        own = [word for word in at if word.partition("=")[0] not in wanted]
        if own:
            corner = " ".join([corner, *own])
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SweepError(f"{path}: row {row} at {corner} reads {line['value']!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: row {row} at {corner} is {value}")
        if corner in values.setdefault(row, {}):
            raise SweepError(f"{path}: row {row} has two values at {corner}")
        values[row][corner] = value
    return values


def read_table(folder):
    """Rows of signoff's table.md, in its order."""
    path = os.path.join(folder, "spec", "table.md")
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.startswith("|")]
    except OSError as error:
        raise SweepError(f"{path}: cannot be read ({error.strerror})") from None

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    if not lines or cells(lines[0]) != TABLE_HEADER:
        raise SweepError(f"{path}: the table's header is not {' | '.join(TABLE_HEADER)}")
    rows = [dict(zip(TABLE_HEADER, cells(line))) for line in lines[2:]]
    if any(len(cells(line)) != len(TABLE_HEADER) for line in lines[2:]):
        raise SweepError(f"{path}: a row has the wrong number of cells")
    return rows


def worst_figures(folder, setting, corners):
    """Worst of each row over the corners, with signoff's verdict on it, and every figure read."""
    values = read_values(folder, setting)
    table = read_table(folder)

    # table.md names its rows by their about strings, in the order of values.csv
    if len(table) != len(values):
        raise SweepError(f"{folder}: values.csv holds {len(values)} rows and table.md {len(table)}")
    verdicts = dict(zip(values, table))

    for row, _ in ROWS:
        if row not in values:
            raise SweepError(f"{folder}: no figure of row {row}")

    worst = {}
    for row, verdict in verdicts.items():
        points = list(values[row])
        if all(" " in point for point in points):
            # a row at points of its own is judged over those alone
            judged = points
        else:
            missing = [corner for corner in corners if corner not in values[row]]
            if missing:
                raise SweepError(f"{folder}: row {row} has no figure at {', '.join(missing)}")
            extra = [corner for corner in values[row] if corner not in corners]
            if extra:
                raise SweepError(f"{folder}: row {row} was also run at {', '.join(extra)}")
            judged = corners
        words = " ".join(verdict["Limit"].split()[:2])
        if words not in PICKS:
            raise SweepError(f"{folder}: row {row} has the limit {verdict['Limit']!r}")
        corner = PICKS[words](judged, key=lambda name: values[row][name])
        value = values[row][corner]

        try:
            listed = float(verdict["Worst"])
        except ValueError:
            raise SweepError(f"{folder}: row {row} reads {verdict['Worst']!r} in table.md") from None
        if abs(listed - value) > 1e-3 * max(1.0, abs(value)):
            raise SweepError(f"{folder}: row {row} reads {listed} in table.md and {value} in values.csv")
        status = verdict["Status"]
        if not status.startswith(("met", "missed")):
            raise SweepError(f"{folder}: row {row} has the status {status!r}")
        limit = f"{verdict['Limit']} {verdict['Unit']}".strip()
        worst[row] = Worst(value, corner, status.startswith("met"), limit)
    return worst, values


def misses_target(row, worst):
    pick, target, _ = TARGETS[row]
    return pick(worst.value, target) != target


def spans(steps):
    """Runs of neighbouring steps that hold, as (first, last) pairs."""
    runs = []
    for value, holds in steps:
        if holds and runs and runs[-1][2]:
            runs[-1][1] = value
        else:
            runs.append([value, value, holds])
    return [(first, last) for first, last, holds in runs if holds]


def step_value(text):
    """A step as given to --at: a number, or a number of nH written with a trailing n."""
    unit = " nH" if text.endswith("n") else ""
    number = text[:-1] if unit else text
    try:
        value = float(number)
    except ValueError:
        raise SweepError(f"the step {text} is not a number or a number of nH") from None
    return value, number, unit


def write_figures(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["setting", "corner", "row", "value"])
        writer.writerows(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sweep's folder, holding one run folder a setting")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--settings", nargs="+", required=True,
                        help="NAME=VALUE, or several joined by commas, as given to --at")
    parser.add_argument("--csv", help="also write every figure of every run here, a line a setting, corner and row")
    options = parser.parse_args()

    header = ["Setting"] + [title for _, title in ROWS] + ["Rows missed", "Targets missed"]
    table = []
    figures = []
    holds = {}
    limits = {}
    broken = []
    for setting in options.settings:
        folder = os.path.join(options.folder, run_name(setting))
        try:
            worst, values = worst_figures(folder, setting, options.corners)
        except SweepError as error:
            broken.append(str(error))
            table.append([setting.replace(",", " ")] + ["no result"] * len(ROWS) + ["no result", ""])
            holds[setting] = False
            continue
        figures += [[setting, corner, row, f"{values[row][corner]:.6g}"]
                    for row in values for corner in values[row]]
        missed = [row for row in worst if not worst[row].met]
        off_target = [row for row in TARGETS if misses_target(row, worst[row])]
        cells = [f"{worst[row].value:.2f} {worst[row].corner}" for row, _ in ROWS]
        table.append([setting.replace(",", " ")] + cells + [", ".join(missed) or "none",
                                                             ", ".join(off_target) or "none"])
        holds[setting] = not missed
        for row, _ in ROWS:
            limits.setdefault(row, set()).add(worst[row].limit)

    widths = [max(len(row[i]) for row in [header] + table) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(title.ljust(width) for title, width in zip(header, widths)).rstrip())
    print(rule)
    for row in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)
    print()

    # Limits as signoff gave them, then the targets
    for row, title in ROWS:
        if len(limits.get(row, ())) > 1:
            broken.append(f"row {row} has more than one limit across the runs: {', '.join(sorted(limits[row]))}")
    stated = [f"{title.split(' (')[0]} {next(iter(limits[row]))}" for row, title in ROWS if row in limits]
    if stated:
        print(f"Limits: {', '.join(stated)}. Targets: {', '.join(text for _, _, text in TARGETS.values())}.")
        print()

    # Each parameter swept alone: the steps at which every row holds at every corner
    sweeps = {}
    for setting in options.settings:
        if "," not in setting:
            name, _, text = setting.partition("=")
            try:
                value, number, unit = step_value(text)
            except SweepError as error:
                broken.append(f"the setting {setting}: {error}")
                continue
            sweeps.setdefault(name, []).append((value, number, unit, holds[setting]))
    for name, steps in sweeps.items():
        units = {unit for _, _, unit, _ in steps}
        if len(units) > 1:
            broken.append(f"the steps of {name} are given both with and without nH")
            continue
        unit = units.pop()
        steps.sort()
        found = spans([(number, ok) for _, number, _, ok in steps])
        if not found:
            listed = ", ".join(number for _, number, _, _ in steps)
            print(f"No step of {name} ({listed}{unit}) holds every row.")
        else:
            ranges = [f"{first}{unit}" if first == last else f"{first} to {last}{unit}" for first, last in found]
            print(f"Every row holds at every corner with {name} at {' and '.join(ranges)}.")

    if options.csv:
        write_figures(options.csv, figures)
    for line in dict.fromkeys(broken):
        print(f"no result: {line}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
