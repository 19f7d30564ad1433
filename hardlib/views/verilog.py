"""Verilog model writer."""

import argparse
import sys
import time
from pathlib import Path

from hardlib import tech
from hardlib.views import liberty
from hardlib.views.liberty import LibertyError, parse_function, support, to_verilog, variables

# Every specify delay is one fixed entry of the tt tables: the middle input slew and the least load.
CORNER = "tt"
SLEW_INDEX = 2
LOAD_INDEX = 0

PRIMITIVES = {"and": "and", "or": "or", "xor": "xor"}
INVERTED = {"and": "nand", "or": "nor", "xor": "xnor"}


def flatten(tree, kind):
    if tree[0] == kind:
        return flatten(tree[1], kind) + flatten(tree[2], kind)
    return [tree]


def statement(output, tree):
    """A gate primitive where the function is one, else a continuous assignment."""
    if tree[0] == "var":
        return f"buf ({output}, {tree[1]});"
    inverted = tree[0] == "not"
    core = tree[1] if inverted else tree
    if core[0] == "var" and inverted:
        return f"not ({output}, {core[1]});"
    if core[0] in PRIMITIVES:
        operands = flatten(core, core[0])
        if all(operand[0] == "var" for operand in operands):
            gate = (INVERTED if inverted else PRIMITIVES)[core[0]]
            return f"{gate} ({output}, {', '.join(operand[1] for operand in operands)});"
    return f"assign {output} = {to_verilog(tree)};"


def path_delay(cell, output, related):
    """Rise and fall delay of one path, with the comment that names their table entry."""
    pin = cell.child("pin", output)
    groups = [group for group in pin.children("timing") if group.attributes.get("related_pin") == related]
    if not groups:
        raise LibertyError(f"{pin.where()} has no timing arc from {related}")
    if len(groups) > 1:
        raise LibertyError(f"{pin.where()} has {len(groups)} timing arcs from {related}, and the model "
                           f"writes one path per pin pair")
    tables = {}
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, rows = groups[0].table(kind)
        if len(slews) <= SLEW_INDEX or len(loads) <= LOAD_INDEX:
            raise LibertyError(f"{groups[0].child(kind).where()} has {len(slews)} slews and {len(loads)} loads, "
                               f"too few for slew index {SLEW_INDEX} and load index {LOAD_INDEX}")
        tables[kind] = (slews[SLEW_INDEX], loads[LOAD_INDEX], rows[SLEW_INDEX][LOAD_INDEX])
    if tables["cell_rise"][:2] != tables["cell_fall"][:2]:
        raise LibertyError(f"{groups[0].where()}: cell_rise and cell_fall of {related} to {output} have "
                           f"different indexes")
    slew, load = tables["cell_rise"][:2]
    comment = (f"// cell_rise and cell_fall of {related} to {output}, {CORNER}, slew index {SLEW_INDEX} "
               f"({slew} ns), load index {LOAD_INDEX} ({load} pF)")
    return comment, tables["cell_rise"][2], tables["cell_fall"][2]


def cell_model(name, config, library):
    """Ports, statements and paths of one cell's model."""
    cell = library.child("cell", name)
    power = [group.name for group in cell.children("pg_pin")]
    unknown = [port for port in power if port not in liberty.SUPPLY_TYPES]
    if unknown:
        raise LibertyError(f"{cell.where()}: pg_pin {', '.join(unknown)} is not a supply the model knows")
    ports, inputs = [], []
    for pin in cell.children("pin"):
        direction = pin.attribute("direction")
        if direction not in ("input", "output"):
            raise LibertyError(f"{pin.where()}: direction {direction} is not input or output")
        ports.append((direction, pin.name))
        if direction == "input":
            inputs.append(pin.name)
    model = {"name": name, "power": power, "ports": ports, "statements": [], "paths": []}
    if config["kind"] == "tap":
        if ports:
            raise LibertyError(f"{cell.where()}: tap cell {name} has signal pins")
        return model

    outputs = [port for direction, port in ports if direction == "output"]
    if set(outputs) != set(config["function"]):
        raise LibertyError(f"{cell.where()}: outputs {', '.join(outputs)} differ from the functions "
                           f"({', '.join(config['function'])}) in {config['source']}")
    for output in outputs:
        tree = config["function"][output]
        pin = cell.child("pin", output)
        written = parse_function(pin.attribute("function"), pin.where())
        if not set(variables(tree)) | set(variables(written)) <= set(inputs):
            raise LibertyError(f"{pin.where()}: function names a pin that is not an input of {name}")
        if not liberty.equivalent(tree, written, inputs):
            raise LibertyError(f"{pin.where()}: function '{pin.attribute('function')}' differs from "
                               f"'{config['text'][output]}' in {config['source']}")
        model["statements"].append(statement(output, tree))
        for related in support(tree, inputs):
            comment, rise, fall = path_delay(cell, output, related)
            model["paths"].append({"comment": comment, "path": f"({related} => {output}) = ({rise}, {fall});"})
    return model


def check_units(library, path):
    if library.attribute("time_unit") != "1ns":
        raise LibertyError(f"{path}: time_unit is {library.attribute('time_unit')}, not the 1ns of the timescale")
    if [[value.strip().lower() for value in values] for values in library.complex_values("capacitive_load_unit")] \
            != [["1", "pf"]]:
        raise LibertyError(f"{path}: capacitive_load_unit is not (1, pf)")


def write_models(lib, out, library_file=liberty.LIBRARY_FILE, settings=liberty.SETTINGS_FILE, names=None):
    """Write NAME.v for the named cells, or for every cell of the library; return the paths."""
    prefix, _ = liberty.load_settings(settings)
    cells = liberty.load_cells(library_file)
    unknown = [name for name in names or [] if name not in cells]
    if unknown:
        raise LibertyError(f"{library_file}: no cell {', '.join(unknown)}")
    library = liberty.read_liberty(lib)
    if library.name != f"{prefix}_{CORNER}":
        raise LibertyError(f"{lib}: library {library.name} is not {prefix}_{CORNER}, the corner the models "
                           f"take their delays from")
    check_units(library, lib)
    template = liberty.environment().get_template("cell.v.j2")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in names or cells:
        model = cell_model(name, cells[name], library)
        path = out / f"{name}.v"
        path.write_text(template.render(source=Path(lib).as_posix(), **model))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models with specify delays from a Liberty file")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell of the library)")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("--library", default=str(liberty.LIBRARY_FILE.relative_to(tech.ROOT)))
    parser.add_argument("--settings", default=str(liberty.SETTINGS_FILE.relative_to(tech.ROOT)))
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    paths = write_models(arguments.lib, arguments.out, arguments.library, arguments.settings, arguments.cells)
    for path in paths:
        print(f"verilog: {path.stem} -> {path}")
    print(f"verilog: {len(paths)} models from {arguments.lib} ({time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
