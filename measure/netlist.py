"""SPICE netlist reading: instances, sizes and hierarchy."""

import re

from measure.sweep import MeasureError

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?$", re.I)


def spice_number(text):
    """A SPICE value with an optional scale suffix, such as 2.4u or 1meg."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasureError(f"{text!r} is not a SPICE number")
    value = float(found.group(1))
    if found.group(2):
        value *= SCALES[found.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with continuations joined and comments removed, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def instance(line):
    """Name, nodes, cell and parameters of an X line; parameters stay as text."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 2:
        raise MeasureError(f"instance without a cell: {line!r}")
    parameters = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1].lower(), parameters


def subcircuits(text):
    """Instance lines of every subcircuit, keyed by its lower-case name; top level under ''."""
    cells = {"": []}
    current = ""
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            cells[current] = []
        elif word == ".ends":
            current = ""
        elif word.startswith("x"):
            cells.setdefault(current, []).append((number, line))
    return cells


def kit_mos(text):
    """Every kit MOS instance as (cell, name, w, ng), w in metres."""
    found = []
    for cell, lines in subcircuits(text).items():
        for number, line in lines:
            name, _, model, parameters = instance(line)
            if model not in KIT_MOS:
                continue
            if "w" not in parameters:
                raise MeasureError(f"line {number}: {name} gives no w")
            try:
                width = spice_number(parameters["w"])
                fingers = spice_number(parameters.get("ng", "1"))
            except MeasureError as error:
                raise MeasureError(f"line {number}: {name}: {error}") from error
            if width <= 0 or fingers < 1 or fingers != int(fingers):
                raise MeasureError(f"line {number}: {name} has w={parameters['w']}, ng={parameters.get('ng', '1')}")
            found.append((cell, name, width, int(fingers)))
    return found


def wide_fingers(text, limit=10e-6):
    """Kit MOS instances whose finger, w/ng, is wider than limit."""
    return [(cell, name, width / fingers) for cell, name, width, fingers in kit_mos(text)
            if width / fingers > limit * (1 + 1e-9)]


def device_paths(text, top, group, model="sg13_lv_nmos", where="ashref_core"):
    """Flat ngspice names of every kit device of one model below the instances of a group.

    The group is the instance named group, or group_ followed by anything, inside cell where,
    found from the top-level instance top; its devices may sit in subcircuits of any depth.
    """
    cells = subcircuits(text)
    pattern = re.compile(rf"^{re.escape(group)}(_.*)?$", re.I)
    found = []

    def walk(cell, path, inside):
        for _, line in cells.get(cell, []):
            name, _, child, _ = instance(line)
            below = inside or (cell == where and bool(pattern.match(name)))
            here = f"{path}.{name.lower()}" if path else name.lower()
            if child == model and below:
                found.append(f"n.{here}.n{model}")
            elif child in cells:
                walk(child, here, below)

    tops = [line for _, line in cells[""] if instance(line)[0].lower() == top.lower()]
    if len(tops) != 1:
        raise MeasureError(f"{len(tops)} top-level instances named {top}")
    name, _, child, _ = instance(tops[0])
    if child not in cells:
        raise MeasureError(f"{top} is an instance of {child}, which is not defined")
    walk(child, name.lower(), False)
    return found


def subcircuit_ports(text):
    """Port names of every subcircuit, keyed by its lower-case name."""
    ports = {}
    for _, line in logical_lines(text):
        fields = re.sub(r"\s*=\s*", "=", line).split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise MeasureError(f".subckt without a name: {line!r}")
            ports[fields[1].lower()] = [field.lower() for field in fields[2:] if "=" not in field]
    return ports


def flat_devices(text, cell, models=KIT_MOS):
    """Every kit MOS below one cell as (path, model, (d, g, s, b), parameters), nets in lower case.

    Inner nets of a child cell are named by its path, as ngspice names them.
    """
    cells = subcircuits(text)
    ports = subcircuit_ports(text)
    if cell.lower() not in ports:
        raise MeasureError(f"no subcircuit {cell}")
    found = []

    def walk(name, path, nets):
        for number, line in cells.get(name, []):
            instance_name, nodes, child, parameters = instance(line)
            here = f"{path}.{instance_name.lower()}" if path else instance_name.lower()
            local = [nets.get(node.lower(), f"{path}.{node.lower()}" if path else node.lower())
                     for node in nodes]
            if child in models:
                if len(local) != 4:
                    raise MeasureError(f"line {number}: {instance_name} has {len(local)} nodes, not 4")
                found.append((here, child, tuple(local), parameters))
            elif child in ports:
                if len(local) != len(ports[child]):
                    raise MeasureError(f"line {number}: {instance_name} gives {len(local)} nodes to "
                                       f"{child}, which has {len(ports[child])} ports")
                walk(child, here, dict(zip(ports[child], local)))

    walk(cell.lower(), "", {port: port for port in ports[cell.lower()]})
    return found


def series_chain(devices, start, end, gate, model="sg13_lv_nmos"):
    """Devices of one model in series from net start to net end with every gate on net gate.

    The chain must be the only one: a fork, a dead end or no device at all fails.
    """
    start, end, gate = start.lower(), end.lower(), gate.lower()
    candidates = [device for device in devices if device[1] == model and device[2][1] == gate
                  and device[2][0] != device[2][2]]
    chain = []
    visited = {start}
    net = start
    while net != end:
        steps = [device for device in candidates if device not in chain and net in (device[2][0], device[2][2])]
        if len(steps) != 1:
            raise MeasureError(f"{len(steps)} {model} devices with their gate on {gate} leave net {net} "
                               f"on the way from {start} to {end}")
        chain.append(steps[0])
        drain, _, source, _ = steps[0][2]
        net = source if drain == net else drain
        if net in visited:
            raise MeasureError(f"the chain from {start} comes back to net {net}")
        visited.add(net)
    return chain


def gate_area(device):
    """Drawn gate area of one MOS in square micrometres, w times l over all its fingers."""
    _, model, _, parameters = device
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"{device[0]} gives no {key}")
    area = spice_number(parameters["w"]) * spice_number(parameters["l"]) * 1e12
    if area <= 0:
        raise MeasureError(f"{device[0]} has no gate area")
    return area
