"""Post script of the noise bench: figures from $SIGNOFF_DIR/ac.raw and noise.raw."""

import os
import sys

from rf.cli import figure, run, signoff_dir
from rf.noise import noise_figure

FREQUENCY_HZ = 2.44e9
CONTRIBUTORS = 10


def figures():
    directory = signoff_dir()
    result = noise_figure(os.path.join(directory, "ac.raw"), os.path.join(directory, "noise.raw"),
                          node="rfout", frequency=FREQUENCY_HZ)
    lines = [
        figure("nf_db", result.nf_db),
        figure("gain_db", result.gain_db),
        f"largest noise contributors at {FREQUENCY_HZ / 1e9:.3f} GHz, share of the circuit's output noise",
    ]
    for share, name in result.shares[:CONTRIBUTORS]:
        lines.append(f"share {share:7.2f} %  {name}")
    return lines


if __name__ == "__main__":
    sys.exit(run(figures))
