"""Readers for the files the benches write."""

import math


class LogError(ValueError):
    """A bench output that is missing, empty or garbled."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"{where}: '{text}' is not finite")
    return value


def _open(path):
    try:
        return open(path)
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None


def read_points(path, tag, width):
    """Rows of `width` numbers from lines 'TAG v1 v2 ...' in a run log."""
    rows = []
    with _open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0] != tag:
                continue
            where = f"{path}:{number}"
            if len(fields) != width + 1:
                raise LogError(f"{where}: expected {width} values after '{tag}', found {len(fields) - 1}")
            rows.append(tuple(_number(field, where) for field in fields[1:]))
    if not rows:
        raise LogError(f"{path}: no '{tag}' lines")
    return rows


def read_columns(path, count):
    """Columns of a whitespace table as written by ngspice's wrdata."""
    columns = [[] for _ in range(count)]
    with _open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            where = f"{path}:{number}"
            if len(fields) < count:
                raise LogError(f"{where}: expected {count} columns, found {len(fields)}")
            for column, field in zip(columns, fields):
                column.append(_number(field, where))
    if len(columns[0]) < 2:
        raise LogError(f"{path}: fewer than two rows")
    return columns


def read_contributions(path):
    """Each device's integrated output noise from a printed ngspice noise2 plot.

    Only whole devices are kept: a name that extends another by '.part' or '_part'
    (.1overf, .id, _thermal) is one of that device's parts.
    """
    values = {}
    total = None
    with _open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 3 or fields[1] != "=" or not fields[0].startswith("onoise_total"):
                continue
            name = fields[0][len("onoise_total"):]
            value = _number(fields[2], f"{path}:{number}")
            if not name:
                total = value
            else:
                values[name.lstrip("._")] = value
    if total is None or not values:
        raise LogError(f"{path}: no onoise_total lines")
    devices = {}
    for name, value in values.items():
        cuts = [k for k, char in enumerate(name) if char in "._"]
        if not any(name[:k] in values for k in cuts):
            devices[name] = value
    return total, devices


INITIAL_SOLUTION = "Initial Transient Solution"
RAIL_MARGIN_V = 0.3


def initial_solutions(lines, where):
    """Node voltages of every initial transient solution table that ngspice printed.

    Branch currents (NAME#branch) are left out. A row that is not a name and a number fails.
    """
    tables, state = [], None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text == INITIAL_SOLUTION:
            tables.append({})
            state = "title"
        elif state == "title" and text.split()[:2] == ["Node", "Voltage"]:
            state = "rule"
        elif state == "rule":
            state = "rows"
        elif state == "rows":
            if not text:
                state = None
                continue
            fields = text.split()
            if len(fields) != 2:
                raise LogError(f"{where}:{number}: unreadable initial solution row '{text}'")
            if "#branch" not in fields[0]:
                tables[-1][fields[0]] = _number(fields[1], f"{where}:{number}")
    if state is not None:
        raise LogError(f"{where}: the log ends inside an initial transient solution")
    return tables


def check_initial_solutions(lines, vdd, where, margin=RAIL_MARGIN_V):
    """Fail a run whose initial transient solution puts a node more than margin outside the rails.

    Such a node is a false solution of the kit's poly resistors, which the transient keeps.
    Returns the number of tables read; a log with none fails.
    """
    tables = initial_solutions(lines, where)
    if not tables:
        raise LogError(f"{where}: no '{INITIAL_SOLUTION}' in the log")
    for table in tables:
        if not table:
            raise LogError(f"{where}: an initial transient solution lists no node")
        node, value = max(table.items(), key=lambda item: max(-margin - item[1], item[1] - vdd - margin))
        if value < -margin or value > vdd + margin:
            raise LogError(f"{where}: the initial transient solution puts {node} at {value:.4g} V, "
                           f"more than {margin} V outside the rails 0 and {vdd} V")
    return len(tables)
