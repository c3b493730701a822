"""Post script of the noise bench: figures from $SIGNOFF_DIR/ac.raw and noise.raw.

With --bare it also reads ac_bare.raw and noise_bare.raw, the same analyses
without the hand estimates of gate and wiring resistance, and prints
nf_bare_db.
"""

import argparse
import os
import sys

from rf.cli import figure, run, signoff_dir
from rf.noise import noise_figure

FREQUENCY_HZ = 2.44e9
CONTRIBUTORS = 10


def measure(directory, suffix=""):
    return noise_figure(os.path.join(directory, f"ac{suffix}.raw"), os.path.join(directory, f"noise{suffix}.raw"),
                        node="rfout", frequency=FREQUENCY_HZ)


def figures(bare=False):
    directory = signoff_dir()
    result = measure(directory)
    lines = [figure("nf_db", result.nf_db), figure("gain_db", result.gain_db)]
    if bare:
        lines.append(figure("nf_bare_db", measure(directory, "_bare").nf_db))
    lines.append(f"largest noise contributors at {FREQUENCY_HZ / 1e9:.3f} GHz, share of the circuit's output noise")
    for share, name in result.shares[:CONTRIBUTORS]:
        lines.append(f"share {share:7.2f} %  {name}")
    return lines


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bare", action="store_true", help="also print nf_bare_db from ac_bare.raw and noise_bare.raw")
    options = parser.parse_args()
    sys.exit(run(lambda: figures(options.bare)))
