"""Post script of the sp bench: figures from $SIGNOFF_DIR/nahla.s2p."""

import os
import sys

from rf.cli import figure, run, signoff_dir
from rf.readers import read_touchstone
from rf.sparams import mu_min, s11_max_db, s21_db, s22_max_db

CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
BAND_STEP_HZ = 10e6
STABILITY_HZ = (0.1e9, 10e9)


def figures():
    network = read_touchstone(os.path.join(signoff_dir(), "nahla.s2p"))
    s11, _ = s11_max_db(network, *BAND_HZ, max_step=BAND_STEP_HZ)
    s22, _ = s22_max_db(network, *BAND_HZ, max_step=BAND_STEP_HZ)
    least, frequency = mu_min(network, *STABILITY_HZ)
    return [
        figure("s21_db", s21_db(network, CENTRE_HZ)),
        figure("s11_max_db", s11),
        figure("s22_max_db", s22),
        figure("mu_min", least, 5),
        figure("mu_min_ghz", frequency / 1e9, 6),
    ]


if __name__ == "__main__":
    sys.exit(run(figures))
