"""Post script of the op bench: saturation margins of the core's MOSFETs at the normal-mode operating point."""

import os
import re
import sys

import numpy as np

from rf.cli import figure, run, signoff_dir
from rf.netlist import CORE, CORE_INSTANCE, core_subcircuit, kit_devices
from rf.readers import RfError, find_plot, read_raw

# A device counts when it carries more than this in normal mode, its drain
# and source differ, and its gate is neither a mode line nor the output of a
# logic inverter, so dummies, switches and the inverters themselves are out
LEAST_CURRENT_A = 1e-6
MODE_LINES = {"pd", "det_en", "sel3", "sel2", "sel1", "sel0"}

# Devices named by their type and nets: drain and source as a set, and the
# gate where the layout labels it
NAMED = {
    "m1": ("n", {"d0", "s1"}, "g1"),
    "m2": ("n", {"d1", "d0"}, "vc"),
    "m3": ("n", {"d3", "s3"}, None),
    "m4": ("n", {"d2", "d3"}, "vc2"),
    "mp_c2": ("p", {"vc2", "vdd"}, None),
}

# Saved node voltages, by the core's net. The named devices' vds from the
# dump must agree with them at the last time point, within the drop across
# the models' source and drain resistance.
VECTORS = {
    "vdd": "v(vdd)",
    "s1": "v(xdut.s1)",
    "d1": "v(xdut.d1)",
    "d2": "v(xdut.d2)",
    "d0": "v(xdut.xcore.d0)",
    "d3": "v(xdut.xcore.d3)",
    "s3": "v(xdut.xcore.s3)",
    "vc2": "v(xdut.xcore.vc2)",
    "vc": "v(xdut.xcore.vc)",
    "vb1": "v(xdut.xcore.vb1)",
    "vb2": "v(xdut.xcore.vb2)",
}
VDS_AGREEMENT_V = 5e-3

# Every saved node must hold within this over the last stretch of the run
SETTLE_WINDOW_S = 5e-6
SETTLE_V = 1e-4

PARAMETERS = ("vds", "vdsat", "id")
_MOSFET = re.compile(r"sky130_fd_pr__([np])fet_")


def core_mosfets(path):
    """The core's MOSFETs: instance -> (type, drain, gate, source, model), and the core's ports."""
    ports, elements = core_subcircuit(path)
    mosfets = {}
    for instance, nets, model in kit_devices(elements, "sky130_fd_pr__"):
        match = _MOSFET.match(model)
        if not match:
            continue
        if len(nets) != 4:
            raise RfError(f"{path}: MOSFET {instance} has {len(nets)} nets, not 4")
        drain, gate, source, _ = nets
        mosfets[instance] = (match.group(1), drain, gate, source, model)
    if not mosfets:
        raise RfError(f"{path}: {CORE} holds no MOSFET")
    return mosfets, ports


def read_dump(path):
    """Parameters of each device in the output of ngspice's show under altshow: name -> {parameter: value}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RfError(f"{path}: cannot be read ({error.strerror})") from None

    devices = {}
    name = None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if not line[0].isspace():
            if not line.endswith(":"):
                raise RfError(f"{path}: line {number}: {line[:60]!r} is no device name")
            name = line[:-1].lower()
            if name in devices:
                raise RfError(f"{path}: line {number}: device {name} listed twice")
            devices[name] = {}
            continue
        words = line.split()
        if name is None:
            raise RfError(f"{path}: line {number}: parameter before the first device")
        if words[0] == "model":
            continue
        if len(words) != 2 or words[0] not in PARAMETERS:
            raise RfError(f"{path}: line {number}: {line.strip()[:60]!r} is no parameter and value")
        try:
            devices[name][words[0]] = float(words[1])
        except ValueError:
            raise RfError(f"{path}: line {number}: {words[1][:30]!r} is not a number") from None
    if not devices:
        raise RfError(f"{path}: holds no device")
    for name, values in devices.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in values]
        if missing:
            raise RfError(f"{path}: device {name} has no {', '.join(missing)}")
    return devices


def core_parameters(dump_path, devices, mosfets):
    """The dump's parameters of each of the core's MOSFETs, by instance, with every one present."""
    prefix = f"m.{CORE_INSTANCE}."
    found = {}
    for name, values in devices.items():
        if not name.startswith(prefix):
            continue
        instance, _, inner = name[len(prefix):].partition(".")
        if instance not in mosfets or inner != "m" + mosfets[instance][4]:
            raise RfError(f"{dump_path}: device {name} is no MOSFET of {CORE} in the netlist")
        found[instance] = values
    missing = sorted(set(mosfets) - set(found))
    if missing:
        raise RfError(f"{dump_path}: no parameters of {', '.join(missing[:5])} of {CORE}")
    return found


def inverter_outputs(mosfets):
    """Nets driven by an NMOS to VSS and a PMOS to VDD that share their gate."""
    pulls = {"n": set(), "p": set()}
    for kind, drain, gate, source, _ in mosfets.values():
        rail = "vss" if kind == "n" else "vdd"
        ends = {drain, source}
        if rail in ends and len(ends) == 2:
            pulls[kind].add((gate, (ends - {rail}).pop()))
    return {output for gate, output in pulls["n"] & pulls["p"]}


def margin(values):
    """Vds - Vdsat in volts; the dump gives vds in the device's own sense, so magnitudes serve both types."""
    return abs(values["vds"]) - abs(values["vdsat"])


def picked(mosfets, parameters):
    """Instances that the margin rule covers."""
    outputs = inverter_outputs(mosfets)
    chosen = []
    for instance, (_, drain, gate, source, _) in mosfets.items():
        if drain == source or gate in MODE_LINES or gate in outputs:
            continue
        if abs(parameters[instance]["id"]) > LEAST_CURRENT_A:
            chosen.append(instance)
    return sorted(chosen, key=lambda instance: int(re.sub(r"\D", "", instance) or 0))


def named(mosfets, netlist_path):
    """Instance of each named device, found by its type and nets."""
    instances = {}
    for name, (kind, ends, gate) in NAMED.items():
        matches = [instance for instance, (device_kind, drain, device_gate, source, _) in mosfets.items()
                   if device_kind == kind and {drain, source} == ends and gate in (None, device_gate)]
        if len(matches) != 1:
            nets = " and ".join(sorted(ends))
            raise RfError(f"{netlist_path}: {len(matches)} MOSFETs of {CORE} between {nets} "
                          f"stand for {name}, expected 1")
        instances[name] = matches[0]
    return instances


def check_operating_point(raw_path, mosfets, parameters, instances):
    """The saved nodes have settled, and the dump's vds of each named device is that of the last time point."""
    plots = read_raw(raw_path)
    plot = find_plot(raw_path, plots, VECTORS["vdd"])
    time = np.real(plot.scale)
    voltages = {}
    for net, vector in VECTORS.items():
        stored = plot.find(vector)
        if stored is None:
            raise RfError(f"{raw_path}: holds no {vector}")
        voltages[net] = np.real(plot.vectors[stored])

    if time[-1] - time[0] < 2 * SETTLE_WINDOW_S:
        raise RfError(f"{raw_path}: the run lasts {1e6 * (time[-1] - time[0]):.1f} us, "
                      f"too short to judge its settling")
    tail = time >= time[-1] - SETTLE_WINDOW_S
    for net, values in voltages.items():
        drift = np.ptp(values[tail])
        if drift > SETTLE_V:
            raise RfError(f"{raw_path}: {VECTORS[net]} moves by {1e3 * drift:.3f} mV over the last "
                          f"{1e6 * SETTLE_WINDOW_S:g} us, so the operating point has not settled")

    for name, instance in instances.items():
        kind, drain, _, source, _ = mosfets[instance]
        sign = 1.0 if kind == "n" else -1.0
        nodes = sign * (voltages[drain][-1] - voltages[source][-1])
        dumped = parameters[instance]["vds"]
        if abs(nodes - dumped) > VDS_AGREEMENT_V:
            raise RfError(f"{name} ({instance}): vds {1e3 * dumped:.2f} mV in the dump, "
                          f"{1e3 * nodes:.2f} mV from its nets at the last time point")


def figures():
    directory = signoff_dir()
    netlist_path = os.path.join(directory, "cells.spice")
    dump_path = os.path.join(directory, "op_devices.txt")
    mosfets, _ = core_mosfets(netlist_path)
    parameters = core_parameters(dump_path, read_dump(dump_path), mosfets)
    instances = named(mosfets, netlist_path)
    check_operating_point(os.path.join(directory, "op.raw"), mosfets, parameters, instances)

    chosen = picked(mosfets, parameters)
    if not chosen:
        raise RfError(f"no MOSFET of {CORE} carries over {1e6 * LEAST_CURRENT_A:g} uA in normal mode")
    names = {instance: name for name, instance in instances.items()}
    lines = []
    for instance in chosen:
        kind, drain, gate, source, _ = mosfets[instance]
        values = parameters[instance]
        lines.append(f"device {instance:6} {kind}  d {drain}  g {gate}  s {source}  "
                     f"vds {1e3 * abs(values['vds']):.1f} mV  vdsat {1e3 * abs(values['vdsat']):.1f} mV  "
                     f"margin {1e3 * margin(values):.1f} mV  id {1e6 * abs(values['id']):.2f} uA"
                     f"{'  ' + names[instance] if instance in names else ''}")
    least = min(chosen, key=lambda instance: margin(parameters[instance]))
    lines.append(f"least margin: {least}{' (' + names[least] + ')' if least in names else ''}")

    lines.append(figure("devices", len(chosen), 0))
    lines.append(figure("margin_min_mv", 1e3 * margin(parameters[least]), 1))
    for name, instance in instances.items():
        if instance not in chosen:
            raise RfError(f"{name} ({instance}) is not among the devices that the margin rule covers")
        lines.append(figure(f"{name}_margin_mv", 1e3 * margin(parameters[instance]), 1))
    return lines


if __name__ == "__main__":
    sys.exit(run(figures))
