"""Netlist-kept check of a routed block."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from hardlib import tech

# Names are compared in DEF form, where these characters of an escaped Verilog name carry a backslash.
DEF_ESCAPED = "[]/\\"

DIRECTIONS = {"input", "output", "inout"}
KEYWORDS = {
    "always", "and", "assign", "begin", "buf", "bufif0", "bufif1", "case", "casex", "casez", "cmos", "deassign",
    "default", "defparam", "disable", "else", "end", "endcase", "endfunction", "endgenerate", "endmodule",
    "endprimitive", "endspecify", "endtable", "endtask", "event", "for", "force", "forever", "fork", "function",
    "generate", "genvar", "highz0", "highz1", "if", "initial", "inout", "input", "integer", "join", "localparam",
    "macromodule", "module", "nand", "negedge", "nmos", "nor", "not", "notif0", "notif1", "or", "output",
    "parameter", "pmos", "posedge", "primitive", "pull0", "pull1", "pulldown", "pullup", "rcmos", "real",
    "realtime", "reg", "release", "repeat", "rnmos", "rpmos", "rtran", "rtranif0", "rtranif1", "scalared",
    "signed", "specify", "specparam", "strong0", "strong1", "supply0", "supply1", "table", "task", "time", "tran",
    "tranif0", "tranif1", "tri", "tri0", "tri1", "triand", "trior", "trireg", "vectored", "wait", "wand", "weak0",
    "weak1", "while", "wire", "wor", "xnor", "xor",
}

VERILOG_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<directive>`[A-Za-z_]\w*)
  | (?P<symbol>[()\[\]:;,.#{}=])
""", re.VERBOSE | re.DOTALL)

# Top-level DEF statements that end at their own ';', and sections that run to END NAME and are not compared
DEF_STATEMENTS = {
    "VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "UNITS", "HISTORY", "DIEAREA", "ROW",
    "TRACKS", "GCELLGRID", "NAMESCASESENSITIVE", "COMPONENTMASKSHIFT",
}
DEF_SKIPPED = {
    "PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES", "BLOCKAGES",
    "SLOTS", "FILLS", "SPECIALNETS", "SCANCHAINS", "GROUPS",
}
SUPPLY_USES = {"POWER", "GROUND"}


class NetlistError(tech.TechError):
    """A netlist or DEF that cannot be read."""


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    @property
    def key(self):
        if self.kind == "escaped":
            return "".join("\\" + char if char in DEF_ESCAPED else char for char in self.text[1:])
        return self.text


def def_key(word):
    """Drop the backslash of a DEF name wherever the Verilog form would not keep it."""
    key, position = [], 0
    while position < len(word):
        char = word[position]
        if char == "\\" and position + 1 < len(word):
            following = word[position + 1]
            key.append("\\" + following if following in DEF_ESCAPED else following)
            position += 2
        else:
            key.append(char)
            position += 1
    return "".join(key)


class Instance:
    def __init__(self, name, master, line):
        self.name = name
        self.master = master
        self.line = line
        self.pins = {}


class Netlist:
    """The instances of one module, with pins keyed by pin name and nets in DEF form."""

    def __init__(self, name, path):
        self.name = name
        self.path = path
        self.instances = {}
        self.nets = set()


class Design:
    """Components and their pin connections from a DEF."""

    def __init__(self, path):
        self.path = path
        self.name = None
        self.components = {}
        self.pins = {}
        self.nets = 0
        self.supply = set()


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: {what} not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {what} cannot be read ({error})") from error


# Structural Verilog


def verilog_tokens(text, path):
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise NetlistError(f"{path}:{line}: block comment is not closed")
            if text.startswith("(*", position):
                raise NetlistError(f"{path}:{line}: attributes are not supported")
            raise NetlistError(f"{path}:{line}: cannot read '{text[position]}'")
        kind, value = match.lastgroup, match.group()
        if kind == "directive":
            raise NetlistError(f"{path}:{line}: compiler directive {value} is not supported")
        if kind not in ("space", "newline", "comment", "block"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Cursor:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0
        self.start = 1

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.path}:{self.start}: statement is not terminated before the end of the file")
        if expected is not None and token.text != expected:
            self.fail(token, f"expected '{expected}', found '{token.text}'")
        self.position += 1
        return token

    def name(self, what):
        token = self.take()
        if token.kind == "escaped" or (token.kind == "name" and token.text not in KEYWORDS):
            return token
        self.fail(token, f"expected {what}, found '{token.text}'")

    def number(self):
        token = self.take()
        if token.kind != "number":
            self.fail(token, f"expected a number, found '{token.text}'")
        return int(token.text)

    def fail(self, token, message):
        raise NetlistError(f"{self.path}:{token.line}: {message}")


class ModuleReader:
    """One module from 'module' to 'endmodule'."""

    def __init__(self, cursor):
        self.cursor = cursor
        self.netlist = None
        self.line = None
        self.header = []
        self.ansi = False
        self.declared = {}
        self.connections = []

    def read(self):
        cursor = self.cursor
        start = cursor.take("module")
        cursor.start = start.line
        name = cursor.name("a module name")
        self.netlist = Netlist(name.key, cursor.path)
        self.line = start.line
        if cursor.peek() is not None and cursor.peek().text == "#":
            cursor.fail(cursor.peek(), f"parameters of module {name.key} are not supported")
        if cursor.peek() is not None and cursor.peek().text == "(":
            cursor.take("(")
            self.read_header()
        cursor.take(";")

        while True:
            token = cursor.peek()
            if token is None:
                raise NetlistError(f"{cursor.path}:{start.line}: module {name.key} has no endmodule")
            cursor.start = token.line
            if token.text == "endmodule":
                cursor.take()
                break
            if token.text in DIRECTIONS:
                if self.ansi:
                    cursor.fail(token, "port declared in the body of a module with an ANSI port list")
                self.read_declaration()
            elif token.text == "wire":
                self.read_declaration()
            elif token.text == "assign":
                cursor.fail(token, "assign statements are not supported")
            elif token.text in ("generate", "genvar"):
                cursor.fail(token, "generate blocks are not supported")
            elif token.text == "module":
                raise NetlistError(f"{cursor.path}:{start.line}: module {name.key} has no endmodule "
                                   f"before the module at line {token.line}")
            elif token.kind == "escaped" or (token.kind == "name" and token.text not in KEYWORDS):
                self.read_instances()
            else:
                cursor.fail(token, f"'{token.text}' is not supported in a structural netlist")

        self.finish()
        return self.netlist

    def read_header(self):
        cursor = self.cursor
        if cursor.peek() is not None and cursor.peek().text == ")":
            cursor.take()
            return
        self.ansi = cursor.peek() is not None and cursor.peek().text in DIRECTIONS
        direction, bits = None, None
        while True:
            if self.ansi and cursor.peek() is not None and cursor.peek().text in DIRECTIONS:
                direction = cursor.take().text
                if cursor.peek() is not None and cursor.peek().text == "wire":
                    cursor.take()
                bits = self.read_range()
            name = cursor.name("a port name")
            if self.ansi:
                self.declare(name, bits, direction)
            else:
                if name.key in self.header:
                    cursor.fail(name, f"port {name.key} is listed twice")
                self.header.append(name.key)
            separator = cursor.take()
            if separator.text == ")":
                return
            if separator.text != ",":
                cursor.fail(separator, f"expected ',' or ')' in the port list, found '{separator.text}'")

    def read_range(self):
        cursor = self.cursor
        if cursor.peek() is None or cursor.peek().text != "[":
            return None
        cursor.take("[")
        left = cursor.number()
        cursor.take(":")
        right = cursor.number()
        cursor.take("]")
        return range(min(left, right), max(left, right) + 1)

    def read_declaration(self):
        cursor = self.cursor
        kind = cursor.take().text
        direction = kind if kind in DIRECTIONS else None
        if direction and cursor.peek() is not None and cursor.peek().text == "wire":
            cursor.take()
        bits = self.read_range()
        while True:
            name = cursor.name("a net name")
            if direction and name.key not in self.header:
                cursor.fail(name, f"{direction} {name.key} is not in the port list")
            self.declare(name, bits, direction)
            separator = cursor.take()
            if separator.text == ";":
                return
            if separator.text != ",":
                cursor.fail(separator, f"expected ',' or ';', found '{separator.text}'")

    def declare(self, name, bits, direction):
        """Allow one direction and one wire declaration of a name, with the same range."""
        entry = self.declared.get(name.key)
        if entry is None:
            self.declared[name.key] = {"bits": bits, "direction": direction, "wire": direction is None,
                                       "line": name.line}
            return
        twice = entry["direction"] if direction else entry["wire"]
        if twice or self.ansi:
            self.cursor.fail(name, f"{name.key} is declared again (first at line {entry['line']})")
        if entry["bits"] != bits:
            self.cursor.fail(name, f"{name.key} is declared with another range at line {entry['line']}")
        if direction:
            entry["direction"] = direction
        else:
            entry["wire"] = True

    def read_instances(self):
        cursor = self.cursor
        master = cursor.take()
        if cursor.peek() is not None and cursor.peek().text == "#":
            cursor.fail(cursor.peek(), f"parameters of {master.key} instances are not supported")
        while True:
            name = cursor.name("an instance name")
            if name.key in self.netlist.instances:
                cursor.fail(name, f"instance {name.key} is defined again "
                                  f"(first at line {self.netlist.instances[name.key].line})")
            instance = Instance(name.key, master.key, name.line)
            if cursor.peek() is not None and cursor.peek().text == "[":
                cursor.fail(cursor.peek(), f"instance array {name.key} is not supported")
            cursor.take("(")
            if cursor.peek() is not None and cursor.peek().text == ")":
                cursor.take()
            else:
                self.read_connections(instance)
            self.netlist.instances[name.key] = instance
            separator = cursor.take()
            if separator.text == ";":
                return
            if separator.text != ",":
                cursor.fail(separator, f"expected ';' after instance {name.key}, found '{separator.text}'")

    def read_connections(self, instance):
        cursor = self.cursor
        while True:
            dot = cursor.take()
            if dot.text != ".":
                cursor.fail(dot, f"positional connections of instance {instance.name} are not supported")
            pin = cursor.name("a pin name")
            if pin.key in instance.pins:
                cursor.fail(pin, f"pin {pin.key} of instance {instance.name} is connected twice")
            cursor.take("(")
            instance.pins[pin.key] = None
            if cursor.peek() is not None and cursor.peek().text != ")":
                instance.pins[pin.key] = self.read_net()
            cursor.take(")")
            separator = cursor.take()
            if separator.text == ")":
                return
            if separator.text != ",":
                cursor.fail(separator, f"expected ',' or ')' in instance {instance.name}, found '{separator.text}'")

    def read_net(self):
        cursor = self.cursor
        token = cursor.take()
        if token.kind == "constant" or token.kind == "number":
            cursor.fail(token, f"constant connection {token.text} is not supported")
        if token.text == "{":
            cursor.fail(token, "concatenations are not supported")
        if not (token.kind == "escaped" or (token.kind == "name" and token.text not in KEYWORDS)):
            cursor.fail(token, f"expected a net name, found '{token.text}'")
        bit = None
        if cursor.peek() is not None and cursor.peek().text == "[":
            cursor.take("[")
            bit = cursor.number()
            if cursor.peek() is not None and cursor.peek().text == ":":
                cursor.fail(cursor.peek(), f"part select of {token.key} is not supported")
            cursor.take("]")
        self.connections.append((token, bit))
        return token.key if bit is None else f"{token.key}[{bit}]"

    def finish(self):
        cursor = self.cursor

        # Check ports of a non-ANSI list
        for port in self.header:
            if port not in self.declared or not self.declared[port]["direction"]:
                raise NetlistError(f"{cursor.path}:{self.line}: port {port} of module {self.netlist.name} "
                                   f"has no direction")

        # Check every connection against its declaration
        for token, bit in self.connections:
            entry = self.declared.get(token.key)
            if entry is None:
                cursor.fail(token, f"net {token.key} is not declared")
            bits = entry["bits"]
            if bit is None and bits is not None:
                cursor.fail(token, f"bus {token.key} is connected without a bit select")
            if bit is not None and bits is None:
                cursor.fail(token, f"{token.key} is not a bus, so {token.key}[{bit}] does not exist")
            if bit is not None and bit not in bits:
                cursor.fail(token, f"{token.key}[{bit}] lies outside [{bits[-1]}:{bits[0]}]")
        self.netlist.nets = {net for instance in self.netlist.instances.values()
                             for net in instance.pins.values() if net is not None}


def read_verilog(path, top):
    """The instances of module top in a structural Verilog file."""
    path = Path(path)
    cursor = Cursor(verilog_tokens(read_text(path, "Verilog netlist"), path), path)
    modules = {}
    while cursor.peek() is not None:
        token = cursor.peek()
        cursor.start = token.line
        if token.text != "module":
            cursor.fail(token, f"expected 'module', found '{token.text}'")
        reader = ModuleReader(cursor)
        netlist = reader.read()
        if netlist.name in modules:
            raise NetlistError(f"{path}:{reader.line}: module {netlist.name} is defined again "
                               f"(first at line {modules[netlist.name][1]})")
        modules[netlist.name] = (netlist, reader.line)
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")

    # Refuse hierarchy, because the DEF holds flattened names
    netlist = modules[top][0]
    for instance in netlist.instances.values():
        if instance.master in modules:
            raise NetlistError(f"{path}:{instance.line}: instance {instance.name} is a module of this file "
                               f"({instance.master}), and hierarchical netlists are not supported")
    return netlist


# DEF


def def_tokens(text, path):
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in re.finditer(r'"[^"]*"|\S+', line):
            word = match.group()
            if word.startswith("#"):
                break
            if word.startswith('"') and (len(word) < 2 or not word.endswith('"')):
                raise NetlistError(f"{path}:{number}: string is not closed on its line")
            tokens.append(Token("word", word, number))
    return tokens


def read_entry(cursor, section):
    """The words of one '- ...' entry up to its ';'."""
    dash = cursor.take("-")
    words = []
    while True:
        token = cursor.peek()
        if token is None or token.text in ("-", "END"):
            cursor.fail(dash, f"{section} entry is not terminated by ';'")
        cursor.take()
        if token.text == ";":
            return dash, words
        words.append(token.text)


def read_component(design, cursor, dash, words):
    if len(words) < 2 or (len(words) > 2 and words[2] != "+"):
        cursor.fail(dash, f"cannot read component entry '- {' '.join(words)} ;'")
    name = def_key(words[0])
    if name in design.components:
        cursor.fail(dash, f"component {name} is listed twice")
    design.components[name] = def_key(words[1])


def read_net(design, cursor, dash, words):
    def word(index):
        if index >= len(words):
            cursor.fail(dash, f"net entry '- {' '.join(words)} ;' ends early")
        return words[index]

    if not words or words[0] in ("(", "+", "MUSTJOIN"):
        cursor.fail(dash, f"cannot read net entry '- {' '.join(words)} ;'")
    net = def_key(words[0])

    # Read the connections
    connections, index = [], 1
    while index < len(words) and words[index] == "(":
        component, pin, index = word(index + 1), word(index + 2), index + 3
        if word(index) == "+" and word(index + 1) == "SYNTHESIZED":
            index += 2
        if word(index) != ")":
            cursor.fail(dash, f"cannot read connection '( {component} {pin} {words[index]}' of net {net}")
        connections.append((component, pin))
        index += 1
    if index < len(words) and words[index] != "+":
        cursor.fail(dash, f"cannot read '{words[index]}' in net {net}")

    # Read the net's use
    use = "SIGNAL"
    for position in range(index, len(words) - 1):
        if words[position] == "+" and words[position + 1] == "USE":
            use = word(position + 2)
    if use in SUPPLY_USES:
        design.supply.add(net)

    for component, pin in connections:
        if component == "PIN":
            continue
        if component == "*":
            if use not in SUPPLY_USES:
                cursor.fail(dash, f"net {net} connects every component's {pin}, and it is not a supply net")
            continue
        key = (def_key(component), def_key(pin))
        if key in design.pins:
            cursor.fail(dash, f"pin {key[1]} of {key[0]} is on nets {design.pins[key]} and {net}")
        design.pins[key] = net
    design.nets += 1


def read_section(design, cursor, keyword, entry):
    start = cursor.take(keyword)
    count_token = cursor.take()
    if not count_token.text.isdigit():
        cursor.fail(count_token, f"{keyword} count '{count_token.text}' is not a number")
    count = int(count_token.text)
    cursor.take(";")
    entries = 0
    while True:
        token = cursor.peek()
        if token is None:
            cursor.fail(start, f"{keyword} has no END {keyword}")
        if token.text == "END":
            cursor.take()
            closing = cursor.take()
            if closing.text != keyword:
                cursor.fail(closing, f"found END {closing.text} inside {keyword}")
            break
        if token.text in DEF_STATEMENTS | DEF_SKIPPED | {"COMPONENTS", "NETS"}:
            cursor.fail(start, f"{keyword} has no END {keyword} before {token.text} at line {token.line}")
        if token.text != "-":
            cursor.fail(token, f"cannot read '{token.text}' in {keyword}")
        dash, words = read_entry(cursor, keyword)
        entry(design, cursor, dash, words)
        entries += 1
    if entries != count:
        cursor.fail(start, f"{keyword} gives a count of {count} but holds {entries} entries")


def read_def(path):
    """Components and pin connections of a DEF."""
    path = Path(path)
    cursor = Cursor(def_tokens(read_text(path, "DEF"), path), path)
    design = Design(path)
    sections = set()
    while True:
        token = cursor.peek()
        if token is None:
            raise NetlistError(f"{path}: missing END DESIGN")
        cursor.start = token.line
        word = token.text

        if word == "END":
            cursor.take()
            closing = cursor.take()
            if closing.text != "DESIGN":
                cursor.fail(closing, f"found END {closing.text} outside its section")
            break
        if word in ("COMPONENTS", "NETS"):
            if word in sections:
                cursor.fail(token, f"second {word} section")
            sections.add(word)
            read_section(design, cursor, word, read_component if word == "COMPONENTS" else read_net)
        elif word in DEF_SKIPPED:
            cursor.take()
            while not (cursor.peek() is not None and cursor.peek().text == "END"
                       and cursor.position + 1 < len(cursor.tokens)
                       and cursor.tokens[cursor.position + 1].text == word):
                if cursor.peek() is None:
                    cursor.fail(token, f"{word} has no END {word}")
                cursor.take()
            cursor.take("END")
            cursor.take(word)
        elif word in DEF_STATEMENTS:
            cursor.take()
            values = []
            while cursor.peek() is None or cursor.peek().text != ";":
                value = cursor.take()
                if word != "HISTORY" and value.text in DEF_STATEMENTS | DEF_SKIPPED | {"COMPONENTS", "NETS", "END"}:
                    cursor.fail(token, f"{word} statement is not terminated by ';'")
                values.append(value.text)
            cursor.take(";")
            if word == "DESIGN":
                if len(values) != 1:
                    cursor.fail(token, f"cannot read 'DESIGN {' '.join(values)} ;'")
                design.name = def_key(values[0])
            if word == "DIVIDERCHAR" and values != ['"/"']:
                cursor.fail(token, f"DIVIDERCHAR {' '.join(values)} is not supported, only \"/\"")
            if word == "BUSBITCHARS" and values != ['"[]"']:
                cursor.fail(token, f"BUSBITCHARS {' '.join(values)} is not supported, only \"[]\"")
        else:
            cursor.fail(token, f"cannot read statement '{word}'")

    if cursor.peek() is not None:
        cursor.fail(cursor.peek(), f"text after END DESIGN: '{cursor.peek().text}'")
    if design.name is None:
        raise NetlistError(f"{path}: no DESIGN statement")
    for word in ("COMPONENTS", "NETS"):
        if word not in sections:
            raise NetlistError(f"{path}: no {word} section")
    for component, pin in design.pins:
        if component not in design.components:
            raise NetlistError(f"{path}: a net connects pin {pin} of {component}, which is not in COMPONENTS")
    return design


# Comparison


def compare(netlist, design, tap):
    """Differences between the netlist and the DEF, and the names of the taps left out."""
    differences, taps = [], []
    if design.name != netlist.name:
        differences.append(f"design: netlist module {netlist.name}, DEF design {design.name}")

    # Compare instances and masters
    for name in sorted(netlist.instances):
        master = netlist.instances[name].master
        if name not in design.components:
            differences.append(f"removed: {name} ({master})")
        elif design.components[name] != master:
            differences.append(f"swapped: {name} is {master} in the netlist and {design.components[name]} in the DEF")
    for name in sorted(set(design.components) - set(netlist.instances)):
        if design.components[name] == tap:
            taps.append(name)
        else:
            differences.append(f"added: {name} ({design.components[name]})")

    # Compare pin connections of the instances kept
    routed = {}
    for (component, pin), net in design.pins.items():
        routed.setdefault(component, {})[pin] = net
    for name in sorted(netlist.instances):
        instance = netlist.instances[name]
        if design.components.get(name) != instance.master:
            continue
        expected = {pin: net for pin, net in instance.pins.items() if net is not None}
        found = routed.get(name, {})

        # Supply pins are not in the netlist, so a DEF supply net on an unconnected pin is expected.
        found = {pin: net for pin, net in found.items() if pin in expected or net not in design.supply}
        for pin in sorted(set(expected) | set(found)):
            if expected.get(pin) != found.get(pin):
                differences.append(f"rewired: {name} pin {pin} is on {expected.get(pin) or 'no net'} in the netlist "
                                   f"and on {found.get(pin) or 'no net'} in the DEF")
    return differences, taps


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def counts(masters):
    return ", ".join(f"{master} {count}" for master, count in sorted(Counter(masters).items())) or "none"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a routed DEF keeps the structural netlist")
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--tap", help="tap cell master (default from tech/template.toml)")
    arguments = parser.parse_args(argv)

    try:
        tap = arguments.tap or tech.load_template().tap_cell
        netlist = read_verilog(arguments.verilog, arguments.top)
        print(f"netlist: read {arguments.verilog}, module {netlist.name}, {len(netlist.instances)} instances "
              f"({counts(instance.master for instance in netlist.instances.values())}), {len(netlist.nets)} nets")
        design = read_def(arguments.def_path)
        print(f"netlist: read {arguments.def_path}, design {design.name}, {len(design.components)} components "
              f"({counts(design.components.values())}), {design.nets} nets")
    except tech.TechError as error:
        print(f"netlist: {error}")
        print("netlist: FAILED, an input cannot be read")
        return 2

    differences, taps = compare(netlist, design, tap)
    print(f"netlist: left out {plural(len(taps), tap + ' instance')} that the netlist does not hold")
    for difference in differences:
        print(f"netlist: {difference}")
    if differences:
        print(f"netlist: FAILED, {plural(len(differences), 'difference')} between {arguments.def_path} "
              f"and {arguments.verilog}")
        return 1
    connections = sum(len([net for net in instance.pins.values() if net]) for instance in netlist.instances.values())
    print(f"netlist: passed, {arguments.def_path} holds the {len(netlist.instances)} instances "
          f"and {connections} pin connections of {arguments.verilog}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
