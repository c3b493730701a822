"""The chain and the chain cut into its blocks, as SPICE subcircuits for the model bench."""

import os


class NetlistError(Exception):
    """A netlist that cannot be split into the model's blocks."""


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_names(lines):
    return {line.split()[1].lower() for line in lines
            if line.split() and line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def find_subckt(lines, name, where):
    """Index of the .subckt line of NAME and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            if start is not None:
                raise NetlistError(f"{where}: defines {name} twice")
            start = index
    if start is None:
        raise NetlistError(f"{where}: defines no {name}")
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return start, index
    raise NetlistError(f"{where}: {name} has no .ends")


def ports_and_params(tokens):
    ports = [token for token in tokens if "=" not in token]
    params = [token for token in tokens if "=" in token]
    return ports, params


def instance_parts(line, models):
    """Nodes, model and parameters of an X line whose model is one of MODELS, else None."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    positional, params = ports_and_params(tokens[1:])
    if not positional or positional[-1].lower() not in models:
        return None
    return positional[:-1], positional[-1], params


def core_ports(netlist_lines, where, core="nahla_core"):
    start, _ = find_subckt(netlist_lines, core, where)
    return ports_and_params(netlist_lines[start].split()[2:])[0]


def top_cells(top_path, netlist_lines, core_ports, core="nahla_core", pin="G1", new_pin="G1B"):
    """nahla_top as it is, and nahla_top_split cut at the core's pin G1.

    In the split cell the input network ends on the pin G1 and the core's
    own G1 is the pin G1B. Includes of files that define a cell of the
    signoff netlist are dropped, and the rest are given by absolute path.
    """
    with open(top_path) as handle:
        lines = logical_lines(handle.read())
    folder = os.path.dirname(os.path.abspath(top_path))
    given = subckt_names(netlist_lines)

    includes = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            path = os.path.normpath(os.path.join(folder, tokens[1].strip("'\"")))
            try:
                with open(path) as handle:
                    defined = subckt_names(logical_lines(handle.read()))
            except OSError as error:
                raise NetlistError(f"{top_path}: cannot read {path} ({error.strerror})") from None
            if not defined & given:
                includes.append(f".include {path}")

    start, end = find_subckt(lines, "nahla_top", top_path)
    header = lines[start].split()
    ports, params = ports_and_params(header[2:])
    body = lines[start + 1:end]
    chain = lines[start:end + 1]

    cores = [index for index, line in enumerate(body) if instance_parts(line, {core})]
    if len(cores) != 1:
        raise NetlistError(f"{top_path}: expected one {core} instance in nahla_top, found {len(cores)}")
    nodes, model, instance_params = instance_parts(body[cores[0]], {core})
    if len(nodes) != len(core_ports):
        raise NetlistError(f"{top_path}: the {core} instance has {len(nodes)} nodes, the cell {len(core_ports)} pins")
    position = core_ports.index(pin)
    inner = nodes[position]
    if inner in ports:
        raise NetlistError(f"{top_path}: {pin} of {core} is already a pin of nahla_top")
    name = body[cores[0]].split()[0]
    split_nodes = nodes[:position] + [new_pin] + nodes[position + 1:]
    body[cores[0]] = " ".join([name] + split_nodes + [core] + instance_params)
    split = [" ".join([".subckt", "nahla_top_split"] + ports + [inner, new_pin] + params)] + body
    split.append(".ends nahla_top_split")
    return includes, chain, split
