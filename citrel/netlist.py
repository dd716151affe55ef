"""Subcircuits and device lines of SPICE netlists."""


def read_subcircuit(path, name):
    """The lines of one .subckt, continuations joined, from .subckt to .ends."""
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside, found = True, True
        if inside:
            lines.append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    if not found or inside:
        raise ValueError(f"{path}: no complete .subckt {name}")
    return lines


def instance(line):
    """Name, nets and model of an X line, all in lower case, or None for any other line."""
    words = line.lower().split()
    if not words or not words[0].startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain[:-1], plain[-1]


KIT_PREFIX = "sky130_fd_pr__"
POLY = "sky130_fd_pr__res_xhigh_po"


def read_cells(paths):
    """Every .subckt of the given files: name to (ports, lines), continuations joined, lower case."""
    cells = {}
    for path in paths:
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
        name = None
        for line in text.splitlines():
            words = line.lower().split()
            if len(words) >= 2 and words[0] == ".subckt":
                name = words[1]
                cells[name] = ([word for word in words[2:] if "=" not in word], [])
            elif words and words[0] == ".ends":
                name = None
            elif name and words and not words[0].startswith("*"):
                cells[name][1].append(line)
    return cells


def flatten(cells, top, nets=None, prefix=""):
    """Kit devices of one cell with every net named from the top: (path, nets, model)."""
    ports, lines = cells[top]
    rename = dict(zip(ports, nets or ports))
    devices = []
    for line in lines:
        device = instance(line)
        if device is None:
            continue
        name, pins, model = device
        pins = [rename.get(pin, f"{prefix}{pin}") for pin in pins]
        if model.startswith(KIT_PREFIX):
            devices.append((f"{prefix}{name}", pins, model))
        elif model in cells:
            devices += flatten(cells, model, pins, f"{prefix}{name}.")
        else:
            raise ValueError(f"{top}: {name} is an instance of {model}, which no file given defines")
    return devices


def unclamped_poly_nets(devices, high="vdd", low="vss"):
    """Nets at a poly resistor's terminal that lack a junction to either rail.

    A junction to VSS is an NMOS diffusion whose body is VSS, and one to VDD a PMOS diffusion
    whose body is VDD. Without both, the kit's poly admits DC solutions far outside the rails.
    Returns (net, missing rails) in the order the resistors are met.
    """
    toward = {}
    for _, pins, model in devices:
        if len(pins) == 4 and ("nfet" in model or "pfet" in model):
            rail = low if "nfet" in model else high
            if pins[3] == rail:
                for pin in (pins[0], pins[2]):
                    toward.setdefault(pin, set()).add(rail)
    found = []
    for _, pins, model in devices:
        if not model.startswith(POLY):
            continue
        for net in pins[:2]:
            if net in (high, low) or any(net == seen for seen, _ in found):
                continue
            missing = sorted({high, low} - toward.get(net, set()))
            if missing:
                found.append((net, missing))
    return found
