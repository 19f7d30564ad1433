"""Stream the routed block and merge the cells' layouts into it."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    """A DEF or cell layout that does not give a whole block."""


def kit_file(relative):
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / relative
    if not path.is_file():
        raise StreamError(f"{path}: kit file not found (is PDK_ROOT set?)")
    return path


def components(definition):
    """The component count that a whole DEF declares, which KLayout does not check."""
    text = Path(definition).read_text(errors="replace")
    if text.split()[-2:] != ["END", "DESIGN"]:
        raise StreamError(f"{definition}: does not end with END DESIGN")
    found = re.findall(r"^\s*COMPONENTS\s+(\d+)\s*;", text, re.M)
    if len(found) != 1:
        raise StreamError(f"{definition}: expected one COMPONENTS section, found {len(found)}")
    return int(found[0])


def read_def(definition, lefs, layer_map):
    """The DEF with the kit's layer map, each macro an empty cell of its name."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 1
    layout = db.Layout()
    layout.read(str(definition), options)
    return layout


def top_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise StreamError(f"the DEF holds no cell {name}")
    return cell


def is_via(cell):
    return cell.name.startswith("VIA") or "_VIA" in cell.name


def clear_macros(layout, top, masters, count):
    """Empty every placed macro cell, leaving the vias that the DEF reader made."""
    placed = set()
    for index in top.each_child_cell():
        cell = layout.cell(index)
        if is_via(cell):
            continue
        if cell.name not in masters:
            raise StreamError(f"{cell.name} is placed in {top.name} but is no cell of the library")
        cell.clear()
        placed.add(cell.name)
    instances = sum(1 for instance in top.each_inst() if not is_via(instance.cell))
    if instances != count:
        raise StreamError(f"{top.name} holds {instances} placed cells, but its DEF declares {count} components")
    return placed


def merge_cells(layout, top, placed, gds_folder):
    """Read each placed cell's own layout into its empty cell."""
    for name in sorted(placed):
        path = Path(gds_folder) / f"{name}.gds"
        if not path.is_file():
            raise StreamError(f"{path}: layout of {name} not found")
        layout.read(str(path))
        if layout.cell(name).is_empty():
            raise StreamError(f"{path} holds no shapes for {name}")
    orphans = [cell.name for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]
    if orphans:
        raise StreamError(f"cells outside {top.name} after the merge: {', '.join(sorted(orphans))}")


def write_top(layout, top, out):
    """Write the top and what it holds, and nothing else."""
    result = db.Layout()
    result.dbu = layout.dbu
    copy = result.create_cell(top.name)
    copy.copy_tree(top)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result.write(str(out))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream a routed DEF and merge the cells' layouts.")
    parser.add_argument("--def", dest="definition", required=True, help="routed DEF")
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--lef", nargs="+", required=True, help="site and cell LEF files")
    parser.add_argument("--gds", required=True, help="folder of the cells' GDS")
    parser.add_argument("--flow-out", required=True, help="GDS of the routing alone")
    parser.add_argument("--out", required=True, help="merged GDS")
    args = parser.parse_args(argv)
    try:
        tech_lef = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
        layer_map = kit_file("libs.tech/klayout/tech/sg13g2.map")
        if not Path(args.definition).is_file():
            raise StreamError(f"{args.definition}: DEF not found")
        masters = {Path(path).stem for path in args.lef}

        # Read the routed DEF
        count = components(args.definition)
        layout = read_def(args.definition, [tech_lef] + args.lef, layer_map)
        top = top_cell(layout, args.top)
        placed = clear_macros(layout, top, masters, count)
        write_top(layout, top, args.flow_out)
        print(f"gds: {args.definition} -> {args.flow_out}, {len(placed)} cells placed: {', '.join(sorted(placed))}")

        # Merge the cells' layouts
        merge_cells(layout, top, placed, args.gds)
        write_top(layout, top, args.out)
        print(f"gds: merged {args.flow_out} with {args.gds} -> {args.out}")
    except (StreamError, RuntimeError) as error:
        print(f"gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
