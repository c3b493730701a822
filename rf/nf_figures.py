"""Post script of the noise bench: figures from $SIGNOFF_DIR/ac.raw and noise.raw.

The noise figure is read at 2.44 GHz, and at its worst from 2.40 to 2.48 GHz.
With --bare it also reads ac_bare.raw and noise_bare.raw, the same analyses
at 2.44 GHz without the hand estimates of gate and wiring resistance, and
prints nf_bare_db.
"""

import argparse
import os
import sys

from rf.cli import figure, run, signoff_dir
from rf.noise import noise_figure, noise_figure_curve, worst_noise_figure

FREQUENCY_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
BAND_STEP_HZ = 10e6
CONTRIBUTORS = 10


def paths(directory, suffix=""):
    return os.path.join(directory, f"ac{suffix}.raw"), os.path.join(directory, f"noise{suffix}.raw")


def figures(bare=False):
    directory = signoff_dir()
    result = noise_figure(*paths(directory), node="rfout", frequency=FREQUENCY_HZ)
    worst = worst_noise_figure(noise_figure_curve(*paths(directory), node="rfout"), *BAND_HZ,
                               max_step=BAND_STEP_HZ)
    lines = [figure("nf_db", result.nf_db), figure("gain_db", result.gain_db),
             figure("nf_band_db", worst.nf_db), figure("nf_band_ghz", worst.frequency / 1e9, 6)]
    if bare:
        bare_result = noise_figure(*paths(directory, "_bare"), node="rfout", frequency=FREQUENCY_HZ)
        lines.append(figure("nf_bare_db", bare_result.nf_db))
    lines.append(f"largest noise contributors at {FREQUENCY_HZ / 1e9:.3f} GHz, share of the circuit's output noise")
    for share, name in result.shares[:CONTRIBUTORS]:
        lines.append(f"share {share:7.2f} %  {name}")
    return lines


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bare", action="store_true", help="also print nf_bare_db from ac_bare.raw and noise_bare.raw")
    options = parser.parse_args()
    sys.exit(run(lambda: figures(options.bare)))
