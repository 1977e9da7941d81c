"""Device sizes and instance paths read from the project's SPICE netlists."""
import re

FETS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def parameter(text, number):
    if not NUMBER.match(text):
        raise ValueError(f"line {number}: '{text}' is not a plain number")
    return float(text)


def parse_instance(words, number):
    """Nodes, model and parameters of an X line."""
    nodes = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if len(nodes) < 2:
        raise ValueError(f"line {number}: {words[0]} has no nodes or no model")
    values = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        if not key or not value:
            raise ValueError(f"line {number}: garbled parameter '{setting}'")
        values[key.lower()] = value
    return nodes[:-1], nodes[-1], values


def subcircuits(text):
    """Every .subckt as name -> list of (instance, model, parameters, line number)."""
    cells = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None:
            _, model, values = parse_instance(words, number)
            cells[current].append((words[0].lower(), model.lower(), values, number))
    return cells


def read_devices(text, names):
    """Kind, W and L of one unit (um), m and mult of the named kit FETs, wherever they sit.

    A name found twice, not found, or with a garbled size raises ValueError.
    """
    found = {}
    for cell, instances in subcircuits(text).items():
        for instance, model, values, number in instances:
            if instance not in {name.lower() for name in names}:
                continue
            if instance in found:
                raise ValueError(f"line {number}: {instance} is defined twice")
            if model not in FETS:
                raise ValueError(f"line {number}: {instance} is a {model}, not a kit 1.8 V FET")
            if "w" not in values or "l" not in values:
                raise ValueError(f"line {number}: {instance} lacks w or l")
            device = {"cell": cell, "kind": FETS[model], "line": number}
            for key, default in (("w", None), ("l", None), ("m", "1"), ("mult", "1")):
                device[key] = parameter(values.get(key, default), number)
            if device["w"] <= 0 or device["l"] <= 0 or device["m"] < 1 or device["mult"] < 1:
                raise ValueError(f"line {number}: {instance} has a size out of range")
            found[instance] = device
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"not in the netlist: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def instance_path(text, top, cell):
    """Dotted path of instances from the subcircuit top down to the one instance of cell."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"no subcircuit {top}")

    def search(name, trail):
        if name == cell.lower():
            return [trail]
        paths = []
        for instance, model, _, _ in cells.get(name, []):
            if model in cells:
                paths += search(model, trail + [instance])
        return paths

    paths = search(top.lower(), [])
    if len(paths) != 1:
        raise ValueError(f"{cell} appears {len(paths)} times under {top}, expected once")
    return ".".join(paths[0])
