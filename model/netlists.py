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


def nodes_of(line):
    """Name and nodes of an R, L, C or X line, else None."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() not in "rlcx":
        return None
    if tokens[0][0].lower() in "rlc":
        return (tokens[0], tokens[1:3]) if len(tokens) >= 3 else None
    positional, _ = ports_and_params(tokens[1:])
    return tokens[0], positional[:-1]


def with_nodes(line, nodes):
    """LINE with its first len(NODES) nodes replaced."""
    tokens = line.split()
    return " ".join([tokens[0]] + nodes + tokens[1 + len(nodes):])


def top_cells(top_path, netlist_lines, core_ports, core="nahla_core", return_coil="XL_S", shared=("VDD", "VSS", "VSS_IN")):
    """nahla_top as it is, and the same elements as two cells, nahla_input_network and nahla_amplifier.

    The input network holds the elements of nahla_top that reach RFIN or
    ESD_OUT without passing G1, the core's pins or the SHARED supply and
    return nets, and the core's elements on RFIN and ESD_OUT that reach no
    other net than G1 and the shared ones. The amplifier holds the rest,
    with RETURN_COIL ending on VSS_IN whatever it ends on in nahla_top.
    Joined at G1 and the shared nets, the two cells are nahla_top, but for
    the extraction's capacitors from RFIN and ESD_OUT to the amplifier's own
    nets, which are left out. Any other element across the cut is refused.
    Includes of files that define a cell of the signoff netlist are dropped,
    and the rest are given by absolute path.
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
    ports, params = ports_and_params(lines[start].split()[2:])
    body = lines[start + 1:end]
    chain = lines[start:end + 1]
    missing = [net for net in ("RFIN",) + tuple(shared) if net not in ports]
    if missing:
        raise NetlistError(f"{top_path}: nahla_top has no pin {', '.join(missing)}")

    cores = [index for index, line in enumerate(body) if instance_parts(line, {core})]
    if len(cores) != 1:
        raise NetlistError(f"{top_path}: expected one {core} instance in nahla_top, found {len(cores)}")
    nodes, _, instance_params = instance_parts(body[cores[0]], {core})
    if len(nodes) != len(core_ports):
        raise NetlistError(f"{top_path}: the {core} instance has {len(nodes)} nodes, the cell {len(core_ports)} pins")
    outer = dict(zip(core_ports, nodes))
    if outer["RFIN"] != "RFIN" or outer["G1"] in ports or any(outer.get(net) != net for net in shared if net in outer):
        raise NetlistError(f"{top_path}: the {core} instance is not wired as the model's cut expects")
    gate = outer["G1"]

    # L_S onto VSS_IN
    coil = [index for index, line in enumerate(body) if line.split()[:1] == [return_coil]]
    if len(coil) != 1 or len(nodes_of(body[coil[0]])[1]) != 2:
        raise NetlistError(f"{top_path}: expected one two-pin {return_coil} in nahla_top")
    body[coil[0]] = with_nodes(body[coil[0]], [nodes_of(body[coil[0]])[1][0], "VSS_IN"])

    # The input network's own nodes outside the core, grown from RFIN and ESD_OUT
    interface = {gate} | set(shared)
    stops = set(ports) | interface | {outer[pin] for pin in core_ports if pin not in ("RFIN", "ESD_OUT")}
    network = {"RFIN", outer["ESD_OUT"]}
    grown = True
    while grown:
        grown = False
        for index, line in enumerate(body):
            parts = nodes_of(line)
            if index != cores[0] and parts and set(parts[1]) & network and not set(parts[1]) <= network | stops:
                network |= set(parts[1]) - stops
                grown = True

    # nahla_top's elements into the two cells
    inputs, amplifier = [], []
    for index, line in enumerate(body):
        parts = nodes_of(line)
        if index == cores[0] or parts is None or not set(parts[1]) & network:
            amplifier.append(line)
        elif set(parts[1]) <= network | interface:
            inputs.append(line)
        else:
            raise NetlistError(f"{top_path}: {parts[0]} joins the input network to the amplifier")

    # The core's elements into the two cells
    core_start, core_end = find_subckt(netlist_lines, core, "the signoff netlist")
    pins = {"RFIN", "ESD_OUT"}
    allowed = pins | {"G1"} | set(shared)
    core_lines = []
    for line in netlist_lines[core_start + 1:core_end]:
        parts = nodes_of(line)
        tokens = line.split()
        if parts is None and tokens and tokens[0][0].isalpha() and set(ports_and_params(tokens[1:])[0]) & pins:
            raise NetlistError(f"the signoff netlist: {tokens[0]} of {core} on RFIN or ESD_OUT is not an R, L, C or X")
        if parts is None or not set(parts[1]) & pins:
            core_lines.append(line)
        elif set(parts[1]) <= allowed:
            named = [outer.get(node, node) for node in parts[1]]
            inputs.append(with_nodes(" ".join([f"{tokens[0][0]}CORE{tokens[0][1:]}"] + tokens[1:]), named))
        elif tokens[0][0].lower() != "c":
            raise NetlistError(f"the signoff netlist: {parts[0]} of {core} joins RFIN or ESD_OUT to another net")
    kept = [pin for pin in core_ports if pin not in pins]
    cells = [" ".join([".subckt", f"{core}_amplifier"] + kept)] + core_lines + [f".ends {core}_amplifier"]

    cells += [" ".join([".subckt", "nahla_input_network", "RFIN", gate] + list(shared) + params)] + inputs
    cells.append(".ends nahla_input_network")
    instance = " ".join([body[cores[0]].split()[0]] + [outer[pin] for pin in kept] + [f"{core}_amplifier"]
                        + instance_params)
    amplifier = [instance if line == body[cores[0]] else line for line in amplifier]
    cells += [" ".join([".subckt", "nahla_amplifier"] + [port for port in ports if port != "RFIN"] + [gate]
                       + params)] + amplifier
    cells.append(".ends nahla_amplifier")
    return includes, chain, cells
