"""Table of the VSS return sweep from the signoff sim run folders of make return-sweep."""

import argparse
import csv
import functools
import os
import sys

FIGURES = [("sp", "s21", "S21 (dB)"), ("noise", "nf", "NF (dB)"), ("sp", "s11", "S11 (dB)"),
           ("sp", "s22", "S22 (dB)"), ("sp", "mu", "mu")]


@functools.lru_cache(maxsize=None)
def read_run(folder):
    """Rows of one run: name -> (value, status), the status as signoff's table gives it."""
    spec = os.path.join(folder, "spec")
    with open(os.path.join(spec, "values.csv"), newline="") as handle:
        values = list(csv.DictReader(handle))
    with open(os.path.join(spec, "table.md")) as handle:
        lines = [line for line in handle if line.startswith("|")][2:]
    if not values or len(values) != len(lines):
        raise ValueError(f"{folder}: values.csv and table.md disagree")

    # Both files list the rows in the same order; the worst value ties them
    rows = {}
    for value, line in zip(values, lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        figure = float(value["value"])
        if abs(float(cells[2]) - figure) > 1e-3 * max(1.0, abs(figure)):
            raise ValueError(f"{folder}: row {value['row']} reads {cells[2]} in table.md and {figure} in values.csv")
        rows[value["row"]] = (figure, cells[-1])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sweep's folder, holding BENCH_CORNER_RETURN run folders")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--returns", nargs="+", required=True, help="return inductances in nH")
    options = parser.parse_args()

    header = ["Corner", "Return (nH)"] + [title for _, _, title in FIGURES] + ["Rows missed"]
    table = []
    holds = {lret: True for lret in options.returns}
    broken = []
    for corner in options.corners:
        for lret in options.returns:
            cells = [corner, lret]
            missed = []
            lost = False
            for bench, row, _ in FIGURES:
                folder = os.path.join(options.folder, f"{bench}_{corner}_{lret}n")
                try:
                    figure, status = read_run(folder)[row]
                except (OSError, KeyError, ValueError) as error:
                    broken.append(f"{folder}: {error}")
                    cells.append("no result")
                    holds[lret] = False
                    lost = True
                    continue
                cells.append(f"{figure:.2f}")
                if not status.startswith("met"):
                    missed.append(row)
                    holds[lret] = False
            cells.append(", ".join(missed + ["no result"] * lost) or "none")
            table.append(cells)

    widths = [max(len(str(row[i])) for row in [header] + table) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(title.ljust(width) for title, width in zip(header, widths)).rstrip())
    print(rule)
    for row in table:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)
    print()

    # Largest return below which every step holds every row
    largest = None
    for lret in sorted(options.returns, key=float):
        if not holds[lret]:
            break
        largest = lret
    if largest is None:
        print("No return of the sweep holds every row.")
    else:
        print(f"Every row holds at every corner of the sweep up to a return of {largest} nH (0.1 ohm).")

    for line in dict.fromkeys(broken):
        print(f"no result: {line}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
