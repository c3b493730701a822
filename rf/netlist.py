"""The drawn core's subcircuit in the flat netlist that signoff leaves in each run folder."""

from rf.readers import RfError

CORE = "nahla_core"
CORE_INSTANCE = "xdut.xcore"


def core_subcircuit(path):
    """Ports and element lines of the core in a netlist, lower case and with continuations joined."""
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise RfError(f"{path}: cannot be read ({error.strerror})") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    elements = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == CORE:
            ports = words[2:]
        elif words[0] == ".ends" and ports is not None:
            break
        elif ports is not None and not words[0].startswith(("*", "$")):
            elements.append(words)
    if ports is None:
        raise RfError(f"{path}: holds no subcircuit {CORE}; the bench reads the extracted core only")
    return ports, elements


def kit_devices(elements, prefix):
    """Kit subcircuits among the core's elements whose model starts with prefix: (instance, nets, model)."""
    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        if len(plain) >= 3 and plain[-1].startswith(prefix):
            devices.append((words[0], plain[1:-1], plain[-1]))
    return devices
