"""Post script of the nf_sweep bench: the noise figure at every frequency of $SIGNOFF_DIR/noise.raw.

Writes nf_curve.csv beside the raw files and prints the figures at 2.44 GHz
and the band's extremes.
"""

import csv
import os
import sys

from rf.cli import figure, run, signoff_dir
from rf.noise import noise_figure_curve
from rf.readers import RfError

CENTRE_HZ = 2.44e9
TOLERANCE_HZ = 1e3
TABLE = "nf_curve.csv"


def figures():
    directory = signoff_dir()
    curve = noise_figure_curve(os.path.join(directory, "ac.raw"), os.path.join(directory, "noise.raw"))
    centre = [point for point in curve if abs(point.frequency - CENTRE_HZ) <= TOLERANCE_HZ]
    if len(centre) != 1:
        raise RfError(f"{directory}/noise.raw: no point at {CENTRE_HZ / 1e9:.3f} GHz")

    with open(os.path.join(directory, TABLE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_ghz", "nf_db", "gain_db"])
        for point in curve:
            writer.writerow([f"{point.frequency / 1e9:.4f}", f"{point.nf_db:.4f}", f"{point.gain_db:.4f}"])

    least = min(curve, key=lambda point: point.nf_db)
    most = max(curve, key=lambda point: point.nf_db)
    return [
        figure("nf_centre_db", centre[0].nf_db),
        figure("gain_centre_db", centre[0].gain_db),
        figure("nf_min_db", least.nf_db),
        figure("nf_min_ghz", least.frequency / 1e9),
        figure("nf_max_db", most.nf_db),
        figure("nf_max_ghz", most.frequency / 1e9),
        figure("points", len(curve), 0),
    ]


if __name__ == "__main__":
    sys.exit(run(figures))
