"""Post script of the twotone bench: figures from the raw file of each tone pair in $SIGNOFF_DIR.

The pair at 2.440 and 2.445 GHz (twotone.raw) prints its figures under their
plain names. Every other pair adds its tag to the names, and the least IIP3
of the three pairs in the band is printed as iip3_band_dbm. With --centre
only twotone.raw is read, as the package sweep's one-pair deck writes it.
"""

import argparse
import os
import sys
from dataclasses import dataclass

from rf.cli import figure, run, signoff_dir
from rf.twotone import from_raw


@dataclass(frozen=True)
class Pair:
    tag: str
    f1: float
    f2: float
    in_band: bool

    @property
    def raw(self):
        return "twotone.raw" if not self.tag else f"twotone_{self.tag}.raw"

    def name(self, stem, unit, part=""):
        return "_".join(word for word in (stem, self.tag, part, unit) if word)


CENTRE = Pair("", 2.440e9, 2.445e9, True)
PAIRS = [CENTRE, Pair("2g4", 2.400e9, 2.405e9, True), Pair("2g475", 2.475e9, 2.480e9, True),
         Pair("1g9", 1.900e9, 1.905e9, False)]


def pair_figures(pair, result):
    lines = [figure(pair.name("iip3", "dbm"), result.iip3_worst_dbm, 3),
             figure(pair.name("iip3", "dbm", "low"), result.iip3_dbm[0], 3),
             figure(pair.name("iip3", "dbm", "high"), result.iip3_dbm[1], 3),
             figure(pair.name("pin", "dbm"), result.pin_dbm, 3),
             figure(pair.name("gain", "db"), result.gain_db, 3)]
    if pair is CENTRE:
        lines += [figure("im3_low_dbm", result.im3_dbm[0], 3), figure("im3_high_dbm", result.im3_dbm[1], 3)]
    return lines


def figures(centre_only=False):
    directory = signoff_dir()
    pairs = [CENTRE] if centre_only else PAIRS
    results = [(pair, from_raw(os.path.join(directory, pair.raw), pair.f1, pair.f2)) for pair in pairs]
    lines = [line for pair, result in results for line in pair_figures(pair, result)]
    if not centre_only:
        worst, pair = min(((result.iip3_worst_dbm, pair) for pair, result in results if pair.in_band),
                          key=lambda item: item[0])
        lines += [figure("iip3_band_dbm", worst, 3), figure("iip3_band_ghz", pair.f1 / 1e9, 3)]
    return lines


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--centre", action="store_true", help="read the 2.440 and 2.445 GHz pair alone")
    options = parser.parse_args()
    sys.exit(run(lambda: figures(options.centre)))
