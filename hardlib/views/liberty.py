"""Liberty writer and reader."""

import argparse
import json
import math
import re
import sys
import time
from decimal import Decimal
from pathlib import Path

import jinja2

from hardlib import tech
from hardlib.char import settings as char_settings
from hardlib.logic import equivalent, parse as parse_function, read_cells, support, unateness, variables
from hardlib.views.lef import LefError, read_pininfo, read_size

TEMPLATES = Path(__file__).resolve().parent / "templates"
LIBRARY_FILE = tech.ROOT / "cells" / "library.toml"
SETTINGS_FILE = tech.TECH / "characterisation.toml"
SCHEMATICS = tech.ROOT / "cells"

SUPPLY_TYPES = {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = [("cell_rise", "cell_rise_ns"), ("rise_transition", "rise_transition_ns"),
                ("cell_fall", "cell_fall_ns"), ("fall_transition", "fall_transition_ns")]
POWER_TABLES = [("rise_power", "rise_energy_pj"), ("fall_power", "fall_energy_pj")]
INPUT_FIELDS = ["capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"]
OUTPUT_FIELDS = ["min_capacitance_pf", "max_capacitance_pf"]
TOP_FIELDS = ["generator", "cell", "kind", "corner", "thresholds", "max_transition_ns", "pins", "arcs",
              "leakage"]
CORNER_FIELDS = ["name", "process", "vdd", "temp"]
THRESHOLD_FIELDS = ["delay_pct", "slew_lower_pct", "slew_upper_pct"]
ARC_FIELDS = ["pin", "related_pin", "timing_sense", "when", "slews_ns", "loads_pf"]


class LibertyError(tech.TechError):
    """A Liberty file, or an input of one, that cannot be read or written truly."""


def to_verilog(tree, top=True):
    """A Verilog expression, with every binary operation in parentheses."""
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + to_verilog(tree[1], top=False)
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{to_verilog(tree[1], top=False)} {operator} {to_verilog(tree[2], top=False)}"
    return text if top else f"({text})"


def sdf_condition(tree):
    """SDF form of a when: a conjunction of literals as 'A == 1'b1 && B == 1'b0', else the expression."""
    literals = []

    def collect(node):
        if node[0] == "and":
            return collect(node[1]) and collect(node[2])
        if node[0] == "var":
            literals.append(f"{node[1]} == 1'b1")
            return True
        if node[0] == "not" and node[1][0] == "var":
            literals.append(f"{node[1][1]} == 1'b0")
            return True
        return False

    return " && ".join(literals) if collect(tree) else to_verilog(tree)


# Read Liberty files

LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class Group:
    """One Liberty group with its simple attributes, complex attributes and subgroups."""

    def __init__(self, kind, arguments, path, line):
        self.kind = kind
        self.arguments = arguments
        self.path = path
        self.line = line
        self.attributes = {}
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def where(self):
        label = f"{self.kind} ({', '.join(self.arguments)})"
        return f"{self.path}:{self.line}: {label}"

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where()} has no attribute {name}")
        return self.attributes[name]

    def complex_values(self, name):
        return [values for key, values in self.complex if key == name]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or group.name == name]
        if not found:
            label = kind if name is None else f"{kind} ({name})"
            raise LibertyError(f"{self.where()} has no {label} group")
        return found[0]

    def table(self, kind):
        """A table group as (index_1, index_2, rows), all as the strings written, checked for shape."""
        group = self.child(kind)
        indexes = []
        for name in ("index_1", "index_2"):
            found = group.complex_values(name)
            if len(found) != 1 or len(found[0]) != 1:
                raise LibertyError(f"{group.where()} needs one {name} list")
            indexes.append(split_list(found[0][0], group, name))
        found = group.complex_values("values")
        if len(found) != 1:
            raise LibertyError(f"{group.where()} needs one values attribute")
        rows = [split_list(row, group, "values") for row in found[0]]
        if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
            shape = "x".join(str(len(row)) for row in rows)
            raise LibertyError(f"{group.where()} has values of shape {len(rows)} rows ({shape}), "
                               f"not {len(indexes[0])} by {len(indexes[1])}")
        return indexes[0], indexes[1], rows


def split_list(text, group, name):
    items = [item.strip() for item in text.split(",")]
    for item in items:
        try:
            float(item)
        except ValueError:
            raise LibertyError(f"{group.where()}: {name} holds '{item}', which is not a number") from None
    return items


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def read_liberty(path):
    """Read a Liberty file into its top group."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    text = path.read_text()

    # Drop comments and line continuations, keeping line numbers
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    if "/*" in text:
        raise LibertyError(f"{path}: unterminated comment")
    text = re.sub(r"\\[ \t]*\n", " \n", text)

    # Split into tokens, where a quoted string may span lines
    tokens, line, last = [], 1, 0
    for match in LIBERTY_TOKEN.finditer(text):
        line += text.count("\n", last, match.start())
        last = match.start()
        tokens.append((match.group(0), line))
    if re.search(r'"', LIBERTY_TOKEN.sub(lambda match: "" if match.group(0).startswith('"') else " ", text)):
        raise LibertyError(f"{path}: unterminated string")
    position = 0

    def fail(message):
        line = tokens[min(position, len(tokens) - 1)][1] if tokens else 1
        raise LibertyError(f"{path}:{line}: {message}")

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail(f"file ends where {expected or 'a value'} is expected")
        token = tokens[position][0]
        if expected is not None and token != expected:
            fail(f"expected '{expected}', found '{token}'")
        position += 1
        return token

    def word():
        token = peek()
        if token is not None and token in "(){}:;,":
            fail(f"expected a name or value, found '{token}'")
        return take()

    def arguments():
        # Join a bus range such as A[1:0], which the tokens split at its colon
        take("(")
        values = []
        while peek() != ")":
            value = unquote(word())
            while peek() == ":" and value.count("[") > value.count("]"):
                take(":")
                value += ":" + word()
            values.append(value)
            if peek() == ",":
                take(",")
            elif peek() != ")":
                fail(f"expected ',' or ')', found '{peek()}'")
        take(")")
        return values

    def value():
        # Read a value up to its ';', which may be an expression such as 0.3 * VDD
        words = [word()]
        while not words[0].startswith('"') and peek() not in (";", None) and peek() not in "(){}:,":
            words.append(word())
        words[0] = unquote(words[0])
        take(";")
        return " ".join(words)

    def body(group):
        while peek() != "}":
            if peek() is None:
                fail(f"unbalanced braces: {group.where()} is never closed")
            line = tokens[position][1]
            name = word()
            if peek() == ":":
                take(":")
                if name in group.attributes:
                    fail(f"{group.kind} ({', '.join(group.arguments)}) of line {group.line} sets {name} twice")
                group.attributes[name] = value()
            elif peek() == "(":
                values = arguments()
                if peek() == "{":
                    take("{")
                    child = Group(name, values, path, line)
                    body(child)
                    take("}")
                    if peek() == ";":
                        take(";")
                    group.groups.append(child)
                else:
                    take(";")
                    group.complex.append((name, values))
            else:
                fail(f"'{name}' is followed by '{peek()}', not ':' or '('")

    if not tokens:
        raise LibertyError(f"{path}: file is empty")
    line = tokens[0][1]
    kind = word()
    if kind != "library":
        fail(f"file starts with '{kind}', not a library group")
    top = Group(kind, arguments(), path, line)
    take("{")
    body(top)
    take("}")
    if position != len(tokens):
        fail(f"'{peek()}' after the end of the library group (unbalanced braces)")
    return top


# Read the writer's inputs

def load_settings(path=SETTINGS_FILE):
    """Library name prefix and (slews, loads) of the table grid."""
    settings = char_settings.load_settings(path)
    return settings.name, (settings.slews, settings.loads)


def load_cells(path=LIBRARY_FILE):
    """Cells of the library in file order: {name: {"kind", "function": {output: tree}, "text", "source", "supply"}}."""
    return {name: {"kind": entry["kind"], "source": str(path), "text": entry["function"], "function": entry["trees"],
                   "supply": entry["supply"]}
            for name, entry in read_cells(path).items()}


def lef_area(path, name):
    """Area of the macro's SIZE, from the two numbers as written, to 4 decimals."""
    try:
        width, height = read_size(path, name)
    except LefError as error:
        raise LibertyError(str(error)) from None
    area = (width * height).quantize(Decimal("0.0001"))
    return format(area.normalize(), "f")


def figure(value, where, negative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} must be a finite number, found {value!r}")
    if value < 0 and not negative:
        raise LibertyError(f"{where} must not be negative, found {value}")
    return float(value)


def fields(table, names, where):
    if not isinstance(table, dict):
        raise LibertyError(f"{where} must be an object, found {table!r}")
    missing = [name for name in names if name not in table]
    if missing:
        raise LibertyError(f"{where} lacks {', '.join(missing)}")
    return table


def index(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise LibertyError(f"{where} must be a list of {length} numbers, found {values!r}")
    numbers = [figure(value, where) for value in values]
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise LibertyError(f"{where} must rise strictly, found {numbers}")
    return numbers


def grid_table(values, slews, loads, where, negative=False):
    if (not isinstance(values, list) or len(values) != len(slews)
            or any(not isinstance(row, list) or len(row) != len(loads) for row in values)):
        raise LibertyError(f"{where} must be {len(slews)} rows (slews) of {len(loads)} values (loads), "
                           f"matching its indexes")
    return [[figure(value, where, negative) for value in row] for row in values]


def read_char(path, name, corner, grid):
    """Read and check one cell's characterisation at one corner."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: characterisation of {name} at {corner} not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: not valid JSON ({error})") from error
    fields(data, TOP_FIELDS, str(path))
    if data["generator"] != "hardlib/char":
        raise LibertyError(f"{path}: generator is {data['generator']!r}, not 'hardlib/char'")
    if data["cell"] != name:
        raise LibertyError(f"{path}: holds cell {data['cell']!r}, not {name}")
    fields(data["corner"], CORNER_FIELDS, f"{path}: corner")
    if data["corner"]["name"] != corner:
        raise LibertyError(f"{path}: is of corner {data['corner']['name']!r}, not {corner}")
    figure(data["corner"]["vdd"], f"{path}: corner vdd")
    figure(data["corner"]["temp"], f"{path}: corner temp", negative=True)
    fields(data["thresholds"], THRESHOLD_FIELDS, f"{path}: thresholds")
    for key in THRESHOLD_FIELDS:
        figure(data["thresholds"][key], f"{path}: thresholds {key}")
    figure(data["max_transition_ns"], f"{path}: max_transition_ns")
    if data["kind"] == "tap":
        if data["pins"] or data["arcs"] or data["leakage"]:
            raise LibertyError(f"{path}: a tap cell has no pins, arcs or leakage")
        return data
    if data["kind"] != "logic":
        raise LibertyError(f"{path}: kind must be logic or tap, found {data['kind']!r}")

    # Check pins
    if not isinstance(data["pins"], dict) or not data["pins"]:
        raise LibertyError(f"{path}: a logic cell needs pins")
    for pin, entry in data["pins"].items():
        where = f"{path}: pin {pin}"
        fields(entry, ["direction"], where)
        # A record without a supply comes from before shifters, when every pin swung to VDD
        supply = entry.get("supply", "VDD")
        if not isinstance(supply, str) or not supply:
            raise LibertyError(f"{where}: supply must name a supply, found {supply!r}")
        if entry["direction"] == "input":
            fields(entry, INPUT_FIELDS, where)
            for key in INPUT_FIELDS:
                figure(entry[key], f"{where} {key}")
        elif entry["direction"] == "output":
            fields(entry, ["function"] + OUTPUT_FIELDS, where)
            for key in OUTPUT_FIELDS:
                figure(entry[key], f"{where} {key}")
            if entry["min_capacitance_pf"] > entry["max_capacitance_pf"]:
                raise LibertyError(f"{where}: min_capacitance_pf {entry['min_capacitance_pf']} exceeds "
                                   f"max_capacitance_pf {entry['max_capacitance_pf']}")
        else:
            raise LibertyError(f"{where}: direction must be input or output, found {entry['direction']!r}")

    # Check arcs
    if not isinstance(data["arcs"], list):
        raise LibertyError(f"{path}: arcs must be a list")
    for number, arc in enumerate(data["arcs"]):
        where = f"{path}: arc {number}"
        fields(arc, ARC_FIELDS + [key for _, key in DELAY_TABLES + POWER_TABLES], where)
        where = f"{path}: arc {arc['related_pin']} to {arc['pin']}"
        if arc.get("timing_type", "combinational") != "combinational":
            raise LibertyError(f"{where}: timing_type {arc['timing_type']!r} is not combinational, the only "
                               f"kind the writer knows")
        if arc["timing_sense"] not in SENSES:
            raise LibertyError(f"{where}: timing_sense {arc['timing_sense']!r} is not one of {', '.join(SENSES)}")
        slews = index(arc["slews_ns"], grid[0], f"{where} slews_ns")
        loads = index(arc["loads_pf"], grid[1], f"{where} loads_pf")
        for _, key in DELAY_TABLES:
            arc[key] = grid_table(arc[key], slews, loads, f"{where} {key}")
        for _, key in POWER_TABLES:
            arc[key] = grid_table(arc[key], slews, loads, f"{where} {key}", negative=True)

    # Check leakage
    if not isinstance(data["leakage"], list) or not data["leakage"]:
        raise LibertyError(f"{path}: a logic cell needs leakage states")
    for number, state in enumerate(data["leakage"]):
        fields(state, ["when", "power_nw"], f"{path}: leakage {number}")
        figure(state["power_nw"], f"{path}: leakage {number} power_nw")
    fields(data, ["leakage_mean_nw"], str(path))
    mean = sum(state["power_nw"] for state in data["leakage"]) / len(data["leakage"])
    if not math.isclose(figure(data["leakage_mean_nw"], f"{path}: leakage_mean_nw"), mean,
                        rel_tol=1e-3, abs_tol=1e-9):
        raise LibertyError(f"{path}: leakage_mean_nw {data['leakage_mean_nw']} is not the mean {mean:.6g} "
                           f"of its states")
    return data


# Write the library

def number(value):
    """Six significant digits, written without an exponent."""
    text = format(Decimal(f"{value:.6g}"), "f")
    return "0" if text == "-0" else text


def corner_label(corner):
    voltage = f"{corner['vdd']:g}"
    if "." not in voltage:
        voltage += ".0"
    temperature = f"{corner['temp']:g}".replace("-", "m")
    return f"{corner['name']}_{voltage.replace('.', 'p')}V_{temperature}C"


def supplies(schematic):
    """Signal ports with their directions and supply ports, in the schematic's order."""
    try:
        ports = read_pininfo(schematic)
    except LefError as error:
        raise LibertyError(str(error)) from error
    signals = [(port, direction.lower()) for port, direction in ports if port not in SUPPLY_TYPES]
    power = [port for port, _ in ports if port in SUPPLY_TYPES]
    return signals, power


def supply_volts(corner, supply, where):
    """Volts of a supply at the corner of a characterisation: VDD, VSS, or a parameter of the corner."""
    if supply == "VDD":
        return figure(corner["vdd"], f"{where}: corner vdd")
    if supply == "VSS":
        return 0.0
    value = (corner.get("params") or {}).get(supply.lower())
    if value is None:
        raise LibertyError(f"{where}: corner {corner['name']} gives no voltage for {supply}")
    return figure(value, f"{where}: corner {supply.lower()}")


def signal_levels(name, config, data, signals, shifter, char_path):
    """{input: supply} of the inputs that swing to a supply under VDD, after each pin's supply is checked against
    the library and the supply ranges of [level_shifter]."""
    corner = data["corner"]
    vdd = supply_volts(corner, "VDD", str(char_path))
    levels = {}
    for port, direction in signals:
        supply = config["supply"].get(port, "VDD")
        written = data["pins"][port].get("supply", "VDD")
        if written != supply:
            raise LibertyError(f"{char_path}: pin {port} was characterised on {written}, but {config['source']} "
                               f"puts it on {supply}")
        if supply == "VDD":
            continue
        volts = supply_volts(corner, supply, f"{char_path}: pin {port} of {name}")
        if direction != "input" or not 0 < volts < vdd:
            raise LibertyError(f"{char_path}: {direction} {port} follows {supply} at {volts:g} V, but the writer "
                               f"knows only inputs under VDD ({vdd:g} V), as on a low-to-high shifter")
        low, high = shifter.input_range_v
        if not low <= volts <= high:
            raise LibertyError(f"{shifter.source} [level_shifter]: input_range_v {low:g} to {high:g} V leaves out "
                               f"{supply} at {volts:g} V, the corner of {char_path}")
        levels[port] = supply
    low, high = shifter.output_range_v
    if levels and not low <= vdd <= high:
        raise LibertyError(f"{shifter.source} [level_shifter]: output_range_v {low:g} to {high:g} V leaves out "
                           f"VDD at {vdd:g} V, the corner of {char_path}")
    return levels


def cell_context(name, config, data, area, schematic, char_path, shifter):
    signals, power = supplies(schematic)
    for supply in ("VDD", "VSS"):
        if supply not in power:
            raise LibertyError(f"{schematic}: {name} has no {supply} port")
    pg_pins = [{"name": port, "type": SUPPLY_TYPES[port]} for port in power]
    context = {"name": name, "area": area, "tap": config["kind"] == "tap", "pg_pins": pg_pins,
               "pins": [], "leakage": [], "cell_leakage": None, "level_shifter": False}
    if data["kind"] != config["kind"]:
        raise LibertyError(f"{char_path}: kind {data['kind']} differs from {config['kind']} in {config['source']}")
    if context["tap"]:
        if signals:
            raise LibertyError(f"{schematic}: tap cell {name} has signal ports {', '.join(p for p, _ in signals)}")
        return context

    # Match pins against the schematic and the functions
    if set(data["pins"]) != {port for port, _ in signals}:
        raise LibertyError(f"{char_path}: pins {', '.join(data['pins'])} differ from the signal ports "
                           f"{', '.join(port for port, _ in signals)} of {schematic}")
    inputs = [port for port, direction in signals if direction == "input"]
    outputs = [port for port, direction in signals if direction == "output"]
    for port, direction in signals:
        if data["pins"][port]["direction"] != direction:
            raise LibertyError(f"{char_path}: pin {port} is {data['pins'][port]['direction']}, "
                               f"but {schematic} makes it {direction}")
    if set(outputs) != set(config["function"]):
        raise LibertyError(f"{char_path}: outputs {', '.join(outputs)} differ from the functions of {name} "
                           f"({', '.join(config['function'])}) in {config['source']}")

    arcs = {}
    for arc in data["arcs"]:
        key = (arc["pin"], arc["related_pin"])
        where = f"{char_path}: arc {key[1]} to {key[0]}"
        if key[0] not in outputs or key[1] not in inputs:
            raise LibertyError(f"{where} does not run from an input to an output")
        if key in arcs:
            raise LibertyError(f"{where} appears twice")
        arcs[key] = arc
    for output in outputs:
        tree = config["function"][output]
        written = parse_function(data["pins"][output]["function"], f"{char_path}: pin {output}")
        if not set(variables(tree)) <= set(inputs) or not set(variables(written)) <= set(inputs):
            raise LibertyError(f"{char_path}: function of {output} names a pin that is not an input")
        if not equivalent(tree, written, inputs):
            raise LibertyError(f"{char_path}: function of {output} '{data['pins'][output]['function']}' differs "
                               f"from '{config['text'][output]}' in {config['source']}")
        needed = support(tree, inputs)
        for related in inputs:
            key = (output, related)
            if related in needed and key not in arcs:
                raise LibertyError(f"{char_path}: no arc from {related} to {output}")
            if related not in needed and key in arcs:
                raise LibertyError(f"{char_path}: arc {related} to {output}, but {output} does not depend on it")
            if key in arcs and arcs[key]["timing_sense"] != unateness(tree, related, inputs):
                raise LibertyError(f"{char_path}: arc {related} to {output} is {arcs[key]['timing_sense']}, "
                                   f"but the function makes it {unateness(tree, related, inputs)}")

    # Mark a cell with an input under VDD as a low-to-high shifter
    levels = signal_levels(name, config, data, signals, shifter, char_path)
    context["level_shifter"] = bool(levels)

    # Collect pins and arcs
    for port, direction in signals:
        entry = data["pins"][port]
        pin = {"name": port, "direction": direction, "power": "VDD", "ground": "VSS", "timing": [],
               "level": levels.get(port), "range": None}
        if direction == "input":
            pin.update(capacitance=entry["capacitance_pf"], rise_capacitance=entry["rise_capacitance_pf"],
                       fall_capacitance=entry["fall_capacitance_pf"])
            if port in levels:
                pin.update(range=shifter.input_range_v)
        else:
            pin.update(function=config["text"][port], min_capacitance=entry["min_capacitance_pf"],
                       max_capacitance=entry["max_capacitance_pf"], max_transition=data["max_transition_ns"])
            if levels:
                pin.update(range=shifter.output_range_v)
            for related in inputs:
                arc = arcs.get((port, related))
                if arc is None:
                    continue
                when = arc["when"]
                condition = None
                if when is not None:
                    tree = parse_function(when, f"{char_path}: arc {related} to {port} when")
                    if not set(variables(tree)) <= set(inputs) - {related}:
                        raise LibertyError(f"{char_path}: arc {related} to {port} has when '{when}', "
                                           f"which must name only the other inputs")
                    condition = sdf_condition(tree)
                pin["timing"].append({
                    "related": related, "sense": arc["timing_sense"], "when": when, "sdf_cond": condition,
                    "slews": arc["slews_ns"], "loads": arc["loads_pf"],
                    "delay": [(table, arc[key]) for table, key in DELAY_TABLES],
                    "power": [(table, arc[key]) for table, key in POWER_TABLES]})
        context["pins"].append(pin)

    # Collect leakage states
    for order, state in enumerate(data["leakage"]):
        if state["when"] is not None:
            tree = parse_function(state["when"], f"{char_path}: leakage {order} when")
            if not set(variables(tree)) <= set(inputs):
                raise LibertyError(f"{char_path}: leakage when '{state['when']}' names a pin that is not an input")
        context["leakage"].append({"when": state["when"], "value": state["power_nw"]})
    context["cell_leakage"] = sum(state["power_nw"] for state in data["leakage"]) / len(data["leakage"])
    return context


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
                             autoescape=False)
    env.filters["number"] = number
    env.filters["numbers"] = lambda values: ", ".join(number(value) for value in values)
    return env


def write_library(corner, char, lef, out, library=LIBRARY_FILE, schematics=SCHEMATICS, settings=SETTINGS_FILE):
    """Write PREFIX_CORNER.lib from every cell's characterisation at one corner; return its path."""
    prefix, grid = load_settings(settings)
    shifter = char_settings.load_level_shifter(settings)
    cells = load_cells(library)
    source = Path(char) / corner
    contexts, first = [], None
    for name, config in cells.items():
        char_path = source / f"{name}.json"
        data = read_char(char_path, name, corner, grid)
        shared = {key: data[key] for key in ("corner", "thresholds", "max_transition_ns")}
        if first is None:
            first = (char_path, shared)
        elif shared != first[1]:
            raise LibertyError(f"{char_path}: corner, thresholds or max_transition_ns differ from {first[0]}")
        area = lef_area(Path(lef) / f"{name}.lef", name)
        contexts.append(cell_context(name, config, data, area, Path(schematics) / f"{name}.spice", char_path,
                                     shifter))

    # Map the supplies in use, power pins first and then the input levels of shifters
    corner_data = first[1]["corner"]
    voltages = {"VDD": supply_volts(corner_data, "VDD", first[0]), "VSS": 0.0}
    for context in contexts:
        for supply in [pg_pin["name"] for pg_pin in context["pg_pins"]] + [pin["level"] for pin in context["pins"]]:
            if supply is not None and supply not in voltages:
                voltages[supply] = supply_volts(corner_data, supply, f"{first[0]}: {context['name']}")

    name = f"{prefix}_{corner}"
    text = environment().get_template("library.lib.j2").render(
        source=source.as_posix(), name=name, corner=corner_data, conditions=corner_label(corner_data),
        thresholds=first[1]["thresholds"], max_transition=first[1]["max_transition_ns"],
        voltages=voltages, grid=grid, cells=contexts)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.lib"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one corner's Liberty file from the characterisation")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--library", default=str(LIBRARY_FILE.relative_to(tech.ROOT)))
    parser.add_argument("--schematics", default=str(SCHEMATICS.relative_to(tech.ROOT)))
    parser.add_argument("--settings", default=str(SETTINGS_FILE.relative_to(tech.ROOT)))
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    path = write_library(arguments.corner, arguments.char, arguments.lef, arguments.out, arguments.library,
                         arguments.schematics, arguments.settings)
    print(f"liberty: {arguments.corner} -> {path} ({time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
