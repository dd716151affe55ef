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
