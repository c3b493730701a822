"""Tables of the datasheet curves from the signoff sim run folders of make nf-sweep and make det-sweep."""

import argparse
import csv
import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LEVEL = re.compile(r"^(?P<corner>\w+?)_pin_dbm_(?P<level>-?\d+(\.\d+)?)$")
DET_FIGURES = ["atest_mv", "settle_mv", "rfout_dbm", "mode_errors"]


class CurveError(Exception):
    pass


def printed_figures(log):
    """Figures that a deck printed as 'name = number', the last of each name."""
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"{log}: cannot be read ({error.strerror})") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def nf_rows(folder, corners):
    rows = []
    for corner in corners:
        table = os.path.join(folder, "spec", "nf_sweep", corner, "nf_curve.csv")
        try:
            with open(table, newline="") as handle:
                points = list(csv.DictReader(handle))
        except OSError as error:
            raise CurveError(f"{table}: cannot be read ({error.strerror})") from None
        if len(points) < 2:
            raise CurveError(f"{table}: holds {len(points)} points")
        for point in points:
            values = [float(point[key]) for key in ("frequency_ghz", "nf_db", "gain_db")]
            if not all(map(math.isfinite, values)):
                raise CurveError(f"{table}: holds a value that is not finite")
            rows.append([corner, *(point[key] for key in ("frequency_ghz", "nf_db", "gain_db"))])
    return ["corner", "frequency_ghz", "nf_db", "gain_db"], rows


def det_rows(folder):
    runs = os.path.join(folder, "spec", "det_sweep")
    try:
        names = sorted(os.listdir(runs))
    except OSError as error:
        raise CurveError(f"{runs}: cannot be read ({error.strerror})") from None
    rows = []
    for name in names:
        match = LEVEL.match(name)
        if not match:
            raise CurveError(f"{runs}/{name}: not a run of one input level")
        log = os.path.join(runs, name, "run.log")
        figures = printed_figures(log)
        missing = [figure for figure in DET_FIGURES if figure not in figures]
        if missing:
            raise CurveError(f"{log}: printed no {', '.join(missing)}")
        if not all(math.isfinite(figures[figure]) for figure in DET_FIGURES):
            raise CurveError(f"{log}: a figure is not finite")
        if figures["mode_errors"] != 0:
            raise CurveError(f"{log}: {figures['mode_errors']:.0f} mode lines wrong, the chip is not in detector mode")
        rows.append([match.group("corner"), float(match.group("level")),
                     figures["atest_mv"], figures["settle_mv"], figures["rfout_dbm"]])
    if len(rows) < 2:
        raise CurveError(f"{runs}: holds {len(rows)} runs")
    rows.sort(key=lambda row: (row[0], row[1]))
    rows = [[corner, f"{level:.1f}", f"{atest:.3f}", f"{settle:.3f}", f"{rfout:.3f}"]
            for corner, level, atest, settle, rfout in rows]
    return ["corner", "pin_dbm", "atest_mv", "settle_mv", "rfout_dbm"], rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["nf", "det"])
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("output", help="the CSV table to write")
    parser.add_argument("--corners", nargs="+", default=["tt"])
    options = parser.parse_args()

    try:
        if options.curve == "nf":
            header, rows = nf_rows(options.folder, options.corners)
        else:
            header, rows = det_rows(options.folder)
    except (CurveError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"{options.output}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
