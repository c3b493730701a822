"""Post script of the twotone bench: figures from $SIGNOFF_DIR/twotone.raw."""

import os
import sys

from rf.cli import figure, run, signoff_dir
from rf.twotone import from_raw

F1_HZ = 2.440e9
F2_HZ = 2.445e9


def figures():
    result = from_raw(os.path.join(signoff_dir(), "twotone.raw"), F1_HZ, F2_HZ)
    return [
        figure("iip3_dbm", result.iip3_worst_dbm, 3),
        figure("iip3_low_dbm", result.iip3_dbm[0], 3),
        figure("iip3_high_dbm", result.iip3_dbm[1], 3),
        figure("pin_dbm", result.pin_dbm, 3),
        figure("gain_db", result.gain_db, 3),
        figure("im3_low_dbm", result.im3_dbm[0], 3),
        figure("im3_high_dbm", result.im3_dbm[1], 3),
    ]


if __name__ == "__main__":
    sys.exit(run(figures))
