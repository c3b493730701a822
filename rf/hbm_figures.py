"""Post script of the hbm_out bench: peak current in each resistor of the core on the zap's path."""

import os
import sys

import numpy as np

from rf.cli import figure, run, signoff_dir
from rf.netlist import CORE, CORE_INSTANCE, core_subcircuit, kit_devices
from rf.readers import RfError, read_raw

POLARITIES = ["pos", "neg"]

# Nets of the extracted core that a zap on RFOUT reaches
PATH_NETS = {"rfout", "d2", "d3", "s3", "bias_block_0.rfg"}

# Schematic names of the resistors, by the nets at their ends
NAMES = {
    frozenset({"rfout", "vss"}): "r_o",
    frozenset({"d2", "vdd"}): "r_sh2",
    frozenset({"s3", "vss"}): "r_s3",
    frozenset({"bias_block_0.rfg", "vbd"}): "det_r1",
}


def core_resistors(path):
    """Resistors of the flat core in a netlist: (instance, first net, second net), lower case."""
    _, elements = core_subcircuit(path)
    return [(instance, nets[0], nets[1])
            for instance, nets, _ in kit_devices(elements, "sky130_fd_pr__res_")
            if len(nets) >= 2]


def path_groups(resistors):
    """Resistors on the zap's path, grouped by name: name -> [(instance, sign)]."""
    groups = {}
    for instance, first, second in resistors:
        if not {first, second} & PATH_NETS:
            continue
        name = NAMES.get(frozenset({first, second}))
        if name is None:
            raise RfError(f"resistor {instance} between {first} and {second} carries the zap and has no name here")
        ends = sorted({first, second})
        groups.setdefault(name, []).append((instance, 1.0 if first == ends[0] else -1.0))
    if not groups:
        raise RfError(f"no resistor of {CORE} touches {', '.join(sorted(PATH_NETS))}")
    return groups


def unit_current(path, plot, instance):
    """Current of one kit resistor from its saved element currents, from its first end to its second."""
    prefix = f"i(@r.{CORE_INSTANCE}.{instance}."
    names = sorted(name for name in plot.variables if name.lower().startswith(prefix))
    if not names:
        raise RfError(f"{path}: no saved current of {CORE_INSTANCE}.{instance}")
    # The kit's resistor is a head and a body in series, and either carries
    # its current; the first name is taken so every run reads the same one
    return np.real(plot.vectors[names[0]])


def figures():
    directory = signoff_dir()
    groups = path_groups(core_resistors(os.path.join(directory, "cells.spice")))
    lines = []
    for polarity in POLARITIES:
        path = os.path.join(directory, f"hbm_out_{polarity}.raw")
        plot, = read_raw(path)
        for name in sorted(groups):
            current = sum(sign * unit_current(path, plot, instance) for instance, sign in groups[name])
            lines.append(figure(f"{name}_{polarity}_ma", 1e3 * float(np.max(np.abs(current))), 3))
    return lines


if __name__ == "__main__":
    sys.exit(run(figures))
