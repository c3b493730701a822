"""Post script of the sp bench: figures from $SIGNOFF_DIR/nahla.s2p."""

import os
import sys

from rf.cli import figure, run, signoff_dir
from rf.readers import read_touchstone
from rf.sparams import mu_min, s11_max_db, s21_db, s21_max_db, s21_min_db, s22_max_db

CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
BAND_STEP_HZ = 10e6
STABILITY_HZ = (0.1e9, 10e9)
PEAK_HZ = (0.1e9, 10e9)
REJECT_HZ = 1.90e9


def figures():
    network = read_touchstone(os.path.join(signoff_dir(), "nahla.s2p"))
    centre = s21_db(network, CENTRE_HZ)
    s11, _ = s11_max_db(network, *BAND_HZ, max_step=BAND_STEP_HZ)
    s22, _ = s22_max_db(network, *BAND_HZ, max_step=BAND_STEP_HZ)
    least, frequency = mu_min(network, *STABILITY_HZ)
    band, band_frequency = s21_min_db(network, *BAND_HZ, max_step=BAND_STEP_HZ)

    # A narrow peak could fall between coarser points, so the band's step
    # limit holds over the whole span
    peak, peak_frequency = s21_max_db(network, *PEAK_HZ, max_step=BAND_STEP_HZ)
    return [
        figure("s21_db", centre),
        figure("s11_max_db", s11),
        figure("s22_max_db", s22),
        figure("mu_min", least, 5),
        figure("mu_min_ghz", frequency / 1e9, 6),
        figure("s21_band_db", band),
        figure("s21_band_ghz", band_frequency / 1e9, 6),
        figure("s21_peak_db", peak - band),
        figure("s21_peak_ghz", peak_frequency / 1e9, 6),
        figure("s21_reject_db", centre - s21_db(network, REJECT_HZ)),
    ]


if __name__ == "__main__":
    sys.exit(run(figures))
