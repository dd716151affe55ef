#!/usr/bin/env python3
"""Standard-cell netlist to XSPICE gates."""

import argparse
import itertools
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from seq_spice import cell_ports, net_names, wire_loads  # noqa: E402

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd"
OUTPUT_DRIVER = "sky130_fd_sc_hd__buf_2"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# operating point of the Liberty delay tables: input slew in ns, the load comes from the netlist
INPUT_SLEW_NS = 0.1

# The bridges add no delay of their own, since the first and last gates carry the kit's.
BRIDGE_DELAY = "1p"
DAC_EDGE = "100p"


def fail(message):
    raise SystemExit(f"seq_xspice: {message}")


# Liberty reader

TOKEN = re.compile(r'\\\n|\s+|/\*.*?\*/|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+)', re.DOTALL)


def tokens(text):
    for match in TOKEN.finditer(text):
        if match.group(1) is not None:
            yield match.group(1)[1:-1]
        elif match.group(2) is not None:
            yield match.group(2)
        elif match.group(3) is not None:
            yield match.group(3)


def parse_group(stream):
    """Attributes and subgroups up to the closing brace, as nested dictionaries."""
    group = {"attributes": {}, "groups": []}
    for word in stream:
        if word == "}":
            return group
        mark = next(stream)
        if mark == ":":
            value = next(stream)
            group["attributes"][word] = value
            if next(stream) != ";":
                fail(f"Liberty attribute {word} is not closed")
        elif mark == "(":
            arguments = []
            for item in stream:
                if item == ")":
                    break
                if item != ",":
                    arguments.append(item)
            after = next(stream)
            if after == "{":
                child = parse_group(stream)
                child["kind"] = word
                child["arguments"] = arguments
                group["groups"].append(child)
            else:
                group["attributes"][word] = arguments
        else:
            fail(f"unexpected Liberty token {mark!r} after {word}")
    return group


def liberty_cells(path, wanted):
    """Parsed cell groups and table templates for the named cells."""
    with open(path) as handle:
        text = handle.read()
    cells = {}
    for name in wanted:
        match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not match:
            fail(f"{name} is not in {path}")
        cells[name] = parse_group(tokens(text[match.end():]))
    templates = {}
    for match in re.finditer(r'lu_table_template\s*\(\s*"?([\w]+)"?\s*\)\s*\{([^}]*)\}', text):
        variables = dict(re.findall(r'(variable_\d)\s*:\s*"?(\w+)"?\s*;', match.group(2)))
        templates[match.group(1)] = variables
    return cells, templates


def subgroups(group, kind):
    return [child for child in group["groups"] if child["kind"] == kind]


# Boolean functions

class Expression:
    """A Liberty function: ! and ' invert, then ^, then & (or a space), then | (or +)."""

    def __init__(self, text):
        self.items = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&|+^*()]", text)
        if "".join(self.items) != re.sub(r"\s+", "", text):
            fail(f"cannot read the function {text!r}")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.items):
            fail(f"cannot read the function {text!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        self.position += 1
        return self.items[self.position - 1]

    def either(self):
        node = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.exclusive()
        while self.peek() is not None and self.peek() not in ("|", "+", ")"):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.inverted()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.inverted())
        return node

    def inverted(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inverted())
        item = self.take()
        if item == "(":
            node = self.either()
            if self.take() != ")":
                fail("unbalanced parentheses in a function")
        elif item in ("0", "1"):
            node = ("const", int(item))
        elif re.match(r"[A-Za-z_]", item):
            node = ("pin", item)
        else:
            fail(f"unexpected {item!r} in a function")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def pins(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            return levels[node[1]]
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.value(levels, node[1])
        first, second = self.value(levels, node[1]), self.value(levels, node[2])
        return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def literal(text, cell):
    """Pin and polarity of a control that must be a single pin, such as clear : "!RESET_B"."""
    tree = Expression(text).tree
    inverted = False
    while tree[0] == "not":
        inverted = not inverted
        tree = tree[1]
    if tree[0] != "pin":
        fail(f"{cell}: the control {text!r} is not a single pin")
    return tree[1], inverted


# delays from the Liberty tables

def interpolate(axis, values, point):
    """Linear interpolation on one axis, extrapolated at the ends."""
    if len(axis) == 1:
        return values[0]
    index = 1
    while index < len(axis) - 1 and axis[index] < point:
        index += 1
    share = (point - axis[index - 1]) / (axis[index] - axis[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def table_value(table, templates, slew, load):
    numbers = lambda text: [float(value) for value in text.split(",")]
    variables = templates.get(table["arguments"][0], {})
    rows = [numbers(row) for row in table["attributes"]["values"]]
    first = numbers(table["attributes"]["index_1"][0])
    second = numbers(table["attributes"]["index_2"][0]) if "index_2" in table["attributes"] else [0.0]
    if variables.get("variable_1") == "total_output_net_capacitance":
        first, second, rows = second, first, [list(column) for column in zip(*rows)]
    along = [interpolate(second, row, load) for row in rows]
    return interpolate(first, along, slew)


def arc_delays(pin, templates, load, related=None, types=None):
    """Mean cell_rise and cell_fall in ns over the pin's arcs that match."""
    rises, falls = [], []
    for timing in subgroups(pin, "timing"):
        kind = timing["attributes"].get("timing_type", "combinational")
        if related and timing["attributes"].get("related_pin") != related:
            continue
        if types and kind not in types:
            continue
        for table in subgroups(timing, "cell_rise"):
            rises.append(table_value(table, templates, INPUT_SLEW_NS, load))
        for table in subgroups(timing, "cell_fall"):
            falls.append(table_value(table, templates, INPUT_SLEW_NS, load))
    mean = lambda values: sum(values) / len(values) if values else None
    return mean(rises), mean(falls)


def picoseconds(value_ns):
    return f"{max(value_ns * 1e3, 1.0):.0f}p"


# models of the kit cells

class Cell:
    """One kit cell type as XSPICE models, from its Liberty group."""

    def __init__(self, name, group, templates, loads):
        self.name = name
        self.group = group
        self.templates = templates
        self.loads = loads
        self.pins = {pin["arguments"][0]: pin for pin in subgroups(group, "pin")}
        self.inputs = sorted(pin for pin, body in self.pins.items() if body["attributes"].get("direction") == "input")
        self.outputs = sorted(pin for pin, body in self.pins.items() if body["attributes"].get("direction") == "output")
        self.storage = subgroups(group, "ff") + subgroups(group, "latch")
        if len(self.storage) > 1:
            fail(f"{name} holds more than one ff or latch group")
        if subgroups(group, "statetable") or subgroups(group, "ff_bank") or subgroups(group, "latch_bank"):
            fail(f"{name} has a state table or a bank, which is not mapped")
        for pin, body in self.pins.items():
            if "three_state" in body["attributes"] or "state_function" in body["attributes"]:
                fail(f"{name}: output {pin} is three-state or internal, which is not mapped")
        self.models = []
        self.build()

    def build(self):
        if self.storage:
            self.build_storage(self.storage[0])
        else:
            for pin in self.outputs:
                self.build_combinational(pin)

    def build_combinational(self, output):
        function = self.pins[output]["attributes"].get("function")
        if function is None:
            fail(f"{self.name}: output {output} has no function")
        expression = Expression(function)
        inputs = [pin for pin in self.inputs if pin in expression.pins()]
        if expression.pins() - set(self.inputs):
            fail(f"{self.name}: {output} depends on {sorted(expression.pins() - set(self.inputs))}")
        model = f"{self.name}__{output}"
        if not inputs:
            constant = expression.value({})
            self.models.append({"output": output, "inputs": [], "model": model,
                                "line": f".model {model} {'d_pullup' if constant else 'd_pulldown'}"})
            return
        table = ""
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            # the first input is the table index's least significant bit
            state = dict(zip(inputs, reversed(levels)))
            table += str(expression.value(state))
        rise, fall = arc_delays(self.pins[output], self.templates, self.loads.get(output, 0.0))
        if rise is None or fall is None:
            fail(f"{self.name}: output {output} has no delay tables")
        self.models.append({
            "output": output, "inputs": inputs, "model": model,
            "line": f'.model {model} d_lut table_values="{table}" rise_delay={picoseconds(rise)} fall_delay={picoseconds(fall)}',
        })

    def stored_output(self, names):
        """The output pin that carries the state, and whether it is inverted."""
        found = []
        for pin in self.outputs:
            tree = Expression(self.pins[pin]["attributes"].get("function", "")).tree
            if tree == ("pin", names[0]):
                found.append((pin, False))
            elif tree == ("pin", names[1]) or tree == ("not", ("pin", names[0])):
                found.append((pin, True))
            else:
                fail(f"{self.name}: output {pin} is not the stored state")
        if len(found) != 1:
            fail(f"{self.name}: expected one stored output, found {len(found)}")
        return found[0]

    def build_storage(self, storage):
        attributes = storage["attributes"]
        if "clear_preset_var1" in attributes or "clear_preset_var2" in attributes:
            fail(f"{self.name}: clear and preset together are not mapped")
        output, inverted = self.stored_output(storage["arguments"])
        pin = self.pins[output]
        load = self.loads.get(output, 0.0)
        clear = literal(attributes["clear"], self.name) if "clear" in attributes else None
        preset = literal(attributes["preset"], self.name) if "preset" in attributes else None

        if storage["kind"] == "ff":
            clock = literal(attributes["clocked_on"], self.name)
            data = literal(attributes["next_state"], self.name)
            rise, fall = arc_delays(pin, self.templates, load, related=clock[0], types={"rising_edge", "falling_edge"})
            if rise is None or fall is None:
                fail(f"{self.name}: output {output} has no clock arcs")

            # clear takes the pin low and preset high, or the reverse on an inverted output
            edges = {"clear": (1, fall), "preset": (0, rise)} if not inverted else {"clear": (0, rise), "preset": (1, fall)}
            totals = {}
            for control, name in ((clear, "clear"), (preset, "preset")):
                if control:
                    side, clocked = edges[name]
                    total = arc_delays(pin, self.templates, load, related=control[0])[side]
                    if total is None:
                        fail(f"{self.name}: {name} has no arc to {output}")
                    totals[name] = (total, clocked)

            # Split each total delay into XSPICE's event delay plus its rise or fall delay, all positive.
            lowest = max([0.0] + [clocked - total for total, clocked in totals.values()])
            highest = min(rise, fall)
            if lowest >= highest:
                fail(f"{self.name}: its clear, preset and clock delays cannot be split")
            event = (lowest + highest) / 2
            parameters = [f"clk_delay={picoseconds(event)}", f"rise_delay={picoseconds(rise - event)}",
                          f"fall_delay={picoseconds(fall - event)}"]
            for name, key in (("clear", "reset_delay"), ("preset", "set_delay")):
                if name in totals:
                    total, clocked = totals[name]
                    parameters.append(f"{key}={picoseconds(total - clocked + event)}")
            ports = [data, clock, preset, clear]
            primitive = "d_dff"
        else:
            enable = literal(attributes["enable"], self.name)
            data = literal(attributes["data_in"], self.name)
            data_rise, data_fall = arc_delays(pin, self.templates, load, related=data[0])
            enable_rise, enable_fall = arc_delays(pin, self.templates, load, related=enable[0])
            event = min(data_rise, data_fall, enable_rise, enable_fall) / 2
            rise, fall = data_rise - event, data_fall - event
            enable_event = max((enable_rise - rise + enable_fall - fall) / 2, 0.0)
            parameters = [f"data_delay={picoseconds(event)}", f"enable_delay={picoseconds(enable_event)}",
                          f"rise_delay={picoseconds(rise)}", f"fall_delay={picoseconds(fall)}"]
            if clear:
                parameters.append(f"reset_delay={picoseconds(event)}")
            if preset:
                parameters.append(f"set_delay={picoseconds(event)}")
            ports = [data, enable, preset, clear]
            primitive = "d_dlatch"

        # the latch or flop's state is taken from Q or, inverted, from Q_N
        model = f"{self.name}__{output}"
        self.models.append({
            "output": output, "ports": ports, "stored_inverted": inverted, "model": model,
            "line": f".model {model} {primitive} {' '.join(parameters)}",
        })


def digital(node):
    return f"d_{node}"


def port_reference(control, nets):
    """A control pin as an XSPICE port, inverted with ~ where the Liberty control is."""
    if control is None:
        return "null"
    pin, inverted = control
    return ("~" if inverted else "") + digital(nets[pin])


def write_gates(design, top, liberty, kit_ports, out):
    module = design["modules"][top]
    names = net_names(module)
    ports = list(module["ports"])
    inputs = [port for port in ports if module["ports"][port]["direction"] == "input"]
    outputs = [port for port in ports if module["ports"][port]["direction"] == "output"]
    kinds = sorted({cell["type"] for cell in module["cells"].values()})
    groups, templates = liberty_cells(liberty, kinds)

    # pin capacitance of every net's sinks, and each cell type's mean output load
    pin_load = {}
    for cell in module["cells"].values():
        pins = {pin["arguments"][0]: pin for pin in subgroups(groups[cell["type"]], "pin")}
        for pin, bits in cell["connections"].items():
            if pins.get(pin, {}).get("attributes", {}).get("direction") == "input":
                net = names[bits[0]]
                pin_load[net] = pin_load.get(net, 0.0) + float(pins[pin]["attributes"].get("capacitance", 0.0))
    wires = wire_loads(module, names)
    net_load = {net: wires[net] * 1e-3 + pin_load.get(net, 0.0) for net in wires}
    loads = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            loads.setdefault(cell["type"], {}).setdefault(pin, []).append(net_load.get(names[bits[0]], 0.0))
    mean_loads = {kind: {pin: sum(values) / len(values) for pin, values in pins.items()} for kind, pins in loads.items()}
    cells = {kind: Cell(kind, groups[kind], templates, mean_loads[kind]) for kind in kinds}

    out.write(f"* {top} gate-level netlist\n")
    out.write("* Written by scripts/seq_xspice.py from the Yosys netlist and the kit's Liberty; do not edit.\n")
    out.write(f"* Gate delays are the Liberty tables' at {INPUT_SLEW_NS:g} ns input slew and each cell type's mean load.\n")
    out.write(f".subckt {top}_gates {' '.join(ports)} VDD VSS\n")

    out.write("\n* input bridges at half the supply, with the kit cells' input load\n")
    out.write(f".model {top}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}\n")
    out.write(f"abridge_in [{' '.join(inputs)}] [{' '.join(digital(port) for port in inputs)}] {top}_adc\n")
    for port in inputs:
        out.write(f"Cload_{port} {port} VSS {net_load.get(port, 0.0) * 1e3:.2f}f\n")

    out.write("\n* kit cell models\n")
    for kind in kinds:
        for model in cells[kind].models:
            out.write(model["line"] + "\n")

    out.write("\n* cells\n")
    for index, (name, instance) in enumerate(sorted(module["cells"].items())):
        cell = cells[instance["type"]]
        nets = {}
        for pin, bits in instance["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                fail(f"pin {pin} of {name} is tied to a constant")
            nets[pin] = names[bits[0]]
        for pin in cell.inputs:
            if pin not in nets:
                fail(f"input {pin} of {name} ({instance['type']}) is not connected")
        for number, model in enumerate(cell.models):
            label = f"a{index}_{number}"
            output = nets.get(model["output"])
            if output is None:
                continue
            if "ports" in model:
                data, control, preset, clear = (port_reference(port, nets) for port in model["ports"])
                if model["stored_inverted"]:
                    out.write(f"{label} {data} {control} {preset} {clear} null {digital(output)} {model['model']}\n")
                else:
                    out.write(f"{label} {data} {control} {preset} {clear} {digital(output)} null {model['model']}\n")
            elif model["inputs"]:
                pins = " ".join(digital(nets[pin]) for pin in model["inputs"])
                out.write(f"{label} [{pins}] {digital(output)} {model['model']}\n")
            else:
                out.write(f"{label} {digital(output)} {model['model']}\n")

    out.write("\n* output bridges at the bench's supply, each into a kit buffer\n")
    out.write(f".model {top}_dac dac_bridge out_low=0 out_high={{vdd}} t_rise={DAC_EDGE} t_fall={DAC_EDGE}\n")
    out.write(f"abridge_out [{' '.join(digital(port) for port in outputs)}] [{' '.join(f'{port}_bridge' for port in outputs)}] {top}_dac\n")
    driver_ports = kit_ports.get(OUTPUT_DRIVER)
    if driver_ports is None:
        fail(f"{OUTPUT_DRIVER} is not in the kit's cell netlist")
    for port in outputs:
        nodes = [SUPPLIES.get(pin) or {"A": f"{port}_bridge", "X": port}[pin] for pin in driver_ports]
        out.write(f"xdrive_{port} {' '.join(nodes)} {OUTPUT_DRIVER}\n")
        out.write(f"Cload_{port} {port} VSS {net_load.get(port, wires.get(port, 0.0) * 1e-3) * 1e3:.2f}f\n")
    out.write(f".ends {top}_gates\n")
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="citrel_seq")
    parser.add_argument("--liberty", default=f"{KIT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    parser.add_argument("--cells", default=f"{KIT}/spice/sky130_fd_sc_hd.spice")
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        design = json.load(handle)
    kit_ports = cell_ports(args.cells)
    with open(args.output, "w") as out:
        cells = write_gates(design, args.top, args.liberty, kit_ports, out)
    count = sum(len(cell.models) for cell in cells.values())
    print(f"seq_xspice: {len(cells)} cell types as {count} models, wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
