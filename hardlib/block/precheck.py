"""Kit precheck of the merged block."""

import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from hardlib import tech
from hardlib.block import pending
from hardlib.source import read_source

KIT = "ihp-sg13g2"
SEAL_RING = "libs.tech/klayout/tech/scripts/sealring.py"
FILLER = "libs.tech/klayout/tech/scripts/filler.py"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
EDGE_SEAL = (39, 0)

# The kit's filler fills only inside a seal ring, so the block is checked as a tile inside the kit's seal ring.
# The ring keeps about 36 um of its own boundary box, and the die sits in its middle with room for fill. The
# global density rules need a tile whose fill outweighs the ring, and on a 1 mm tile every one passes.
TILE_SIDE_UM = 1000.0
RING_MARGIN_UM = 60.0
DENSITY_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DENSITY_LINE = re.compile(
    r":\s+(\w+)\s+Density % =\s*([\d.]+)%\s+\[(?:Min = ([\d.]+)%)?(?:,\s+)?(?:Max = ([\d.]+)%)?\]\s*$")
PENDING_NAME = "housekeeping:precheck"
PROGRESS_LINE = re.compile(r"KLayout DRC run for (.+?) completed in ([\d.]+) seconds")


class PrecheckError(tech.TechError):
    """A precheck that could not run or whose results cannot be read."""


def kit_path(relative, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    path = root / KIT / relative
    if not path.is_file():
        raise PrecheckError(f"{path}: kit file not found (is PDK_ROOT set?)")
    return path


def read_cell(gds, top):
    """A layout and its cell of the given name."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PrecheckError(f"{gds}: cannot be read ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise PrecheckError(f"{gds}: no cell {top}")
    return layout, cell


def die_box(gds, top):
    """The block's bounding box in um."""
    _, cell = read_cell(gds, top)
    box = cell.dbbox()
    if box.empty():
        raise PrecheckError(f"{gds}: cell {top} is empty")
    return box


def ring_size(box, side=TILE_SIDE_UM, margin=RING_MARGIN_UM):
    """Side and offset of a square seal ring of the given side centred on the die."""
    least = round(max(box.width(), box.height()) + 2 * margin, 3)
    if side < least:
        raise PrecheckError(f"a tile of {side} um is too small for the {box.width():.2f} by {box.height():.2f} um "
                            f"die, which needs {least} um with {margin} um around it")
    offset_x = round(box.center().x - side / 2, 3)
    offset_y = round(box.center().y - side / 2, 3)
    return side, offset_x, offset_y


def check_inside_ring(gds, top, box):
    """Fail unless the die lies wholly inside the hole of the seal ring."""
    layout, cell = read_cell(gds, top)
    seal = db.Region(cell.begin_shapes_rec(layout.layer(*EDGE_SEAL)))
    if seal.is_empty():
        raise PrecheckError(f"{gds}: the seal ring drew no EdgeSeal")
    seal.merge()
    die = db.Region(box.to_itype(layout.dbu))
    outside = die - seal.holes()
    if not outside.is_empty():
        raise PrecheckError(f"{gds}: the die is not inside the seal ring's hole, {outside.bbox().to_dtype(layout.dbu)} lies out")


def klayout(script, arguments, log, environment, layout=None):
    command = ["klayout", "-n", "sg13g2", "-zz", "-r", str(script)]
    for key, value in arguments:
        command += ["-rd", f"{key}={value}"]
    if layout is not None:
        command.append(str(layout))
    return run(command, log, environment)


def run(command, log, environment, progress=False):
    """Run a command into its log, and print each DRC table as it completes when progress is set."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=environment,
                                   text=True, errors="replace")
        done = 0
        for line in process.stdout:
            stream.write(line)
            match = PROGRESS_LINE.search(line) if progress else None
            if match:
                done += 1
                print(f"precheck: {done} DRC runs done, the last {match.group(1)} in {float(match.group(2)):.1f} s",
                      flush=True)
        return process.wait()


def read_lyrdb(path):
    """Errors by rule from a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise PrecheckError(f"{path}: DRC report not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise PrecheckError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise PrecheckError(f"{path}: top element is {root.tag}, not report-database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise PrecheckError(f"{path}: no categories or items section")
    counts = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if not name:
            raise PrecheckError(f"{path}: a category has no name")
        counts[name] = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise PrecheckError(f"{path}: an item names the unknown category '{name}'")
        counts[name] += 1
    return counts


def read_density(path):
    """Global density in percent by layer, with its limits, from the density table's log."""
    path = Path(path)
    if not path.is_file():
        raise PrecheckError(f"{path}: density log not found")
    lines = path.read_text(errors="replace").splitlines()
    starts = [number for number, line in enumerate(lines) if "Density Report" in line]
    if not starts:
        raise PrecheckError(f"{path}: no density report")
    density = {}
    for line in lines[starts[-1]:]:
        if "Density %" not in line:
            continue
        match = DENSITY_LINE.search(line)
        if not match:
            raise PrecheckError(f"{path}: unparsed density line '{line.strip()}'")
        layer, value, low, high = match.groups()
        if low is None and high is None:
            raise PrecheckError(f"{path}: density line of {layer} gives no limit")
        density[layer] = (float(value), float(low) if low else None, float(high) if high else None)
    missing = [layer for layer in DENSITY_LAYERS if layer not in density]
    if missing:
        raise PrecheckError(f"{path}: no density for {', '.join(missing)}")
    return density


def read_pending(path):
    """Rules of the precheck that signoff/pending lists, with their reasons."""
    return pending.read_rows(path, PENDING_NAME, "precheck", "rule", PrecheckError)


def judge(counts, listed):
    """Rules that fail CI: errors not listed, and listed rules with no error left."""
    unlisted = sorted(rule for rule, count in counts.items() if count and rule not in listed)
    stale = sorted(rule for rule in listed if counts.get(rule, 0) == 0)
    return unlisted, stale


def write_report(out, source, box, side, counts, density, listed, antenna_rules, seconds):
    lines = [
        "# Precheck of the housekeeping block",
        "",
        "Generated by hardlib/block/precheck.py (`make precheck`); do not edit.",
        "",
        f"This run checked {source.text}. The merged GDS of the {box.width():.2f} by {box.height():.2f} um block was",
        f"placed in the kit's seal ring of {side:.2f} by {side:.2f} um (sealring.py), filled by the kit's filler.py, and",
        "checked by the kit's run_drc.py with --precheck_drc and --antenna, which includes the density rules.",
        f"The three steps took {seconds:.0f} s.",
        "",
        "## Errors by rule",
        "",
        "| Rule | Errors | In signoff/pending |",
        "|---|---|---|",
    ]
    failing = [rule for rule, count in sorted(counts.items()) if count]
    for rule in failing:
        lines.append(f"| {rule} | {counts[rule]} | {'yes' if rule in listed else 'no'} |")
    if not failing:
        lines.append("| none | 0 | |")
    antenna = sum(counts[rule] for rule in antenna_rules)
    lines += ["", f"{len(counts)} rules ran, {len(failing)} of them with errors. The {len(antenna_rules)} antenna rules "
              f"found {antenna} errors.", "", "## Global density", "",
              "| Layer | Density | Least | Most |", "|---|---|---|---|"]
    for layer in DENSITY_LAYERS:
        value, low, high = density[layer]
        lines.append(f"| {layer} | {value:.2f}% | {'' if low is None else f'{low:.2f}%'} | "
                     f"{'' if high is None else f'{high:.2f}%'} |")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's precheck on the merged block.")
    parser.add_argument("--gds", required=True, help="merged GDS of the block")
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--work", required=True, help="folder for the tile, the fill and the DRC run")
    parser.add_argument("--report", required=True, help="report to write")
    parser.add_argument("--pending", default=str(tech.ROOT / "signoff" / "pending"), help="pending list")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="DRC parts run at once")
    parser.add_argument("--side", type=float, default=TILE_SIDE_UM, help="side of the sealed tile in um")
    args = parser.parse_args(argv)
    start = time.monotonic()
    work = Path(args.work)
    try:
        seal_ring, filler, run_drc = (kit_path(relative) for relative in (SEAL_RING, FILLER, RUN_DRC))
        if not Path(args.gds).is_file():
            raise PrecheckError(f"{args.gds}: merged GDS not found")
        listed = read_pending(args.pending)
        source = read_source(tech.ROOT)
        work.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, PDK=KIT, KLAYOUT_PATH=str(seal_ring.parents[2]))

        # Place the block in the kit's seal ring
        box = die_box(args.gds, args.top)
        side, offset_x, offset_y = ring_size(box, args.side)
        sealed = work / "sealed.gds"
        status = klayout(seal_ring, [("width", side), ("height", side), ("offset_x", offset_x),
                                     ("offset_y", offset_y), ("input", Path(args.gds).resolve()),
                                     ("output", sealed.resolve())], work / "sealring.log", environment)
        if status != 0 or not sealed.is_file():
            raise PrecheckError(f"sealring.py failed (exit {status}), see {work / 'sealring.log'}")
        check_inside_ring(sealed, args.top, box)
        print(f"precheck: seal ring of {side} um around {args.top} in {sealed}")

        # Fill the tile
        filled = work / "filled.gds"
        status = klayout(filler, [("output_file", filled.resolve())], work / "filler.log", environment, sealed.resolve())
        if status != 0 or not filled.is_file():
            raise PrecheckError(f"filler.py failed (exit {status}), see {work / 'filler.log'}")
        print(f"precheck: filled tile in {filled}")

        # Run the kit's DRC in precheck mode
        drc = work / "drc"
        if drc.exists():
            for old in drc.iterdir():
                old.unlink()
        command = [sys.executable, str(run_drc), f"--path={filled}", f"--topcell={args.top}", f"--run_dir={drc}",
                   "--precheck_drc", "--antenna", f"--mp={args.workers}"]
        print(f"precheck: running the kit's DRC on {args.workers} cores, log in {work / 'run_drc.log'}", flush=True)
        status = run(command, work / "run_drc.log", environment, progress=True)
        log = (work / "run_drc.log").read_text(errors="replace")
        if "Total DRC Run time" not in log:
            raise PrecheckError(f"run_drc.py did not finish (exit {status}), see {work / 'run_drc.log'}")
        counts = read_lyrdb(drc / f"filled_{args.top}_full.lyrdb")
        density = read_density(drc / f"filled_{args.top}_density.log")
        antenna_rules = [rule for rule in counts if rule.startswith("Ant.")]
        if not antenna_rules:
            raise PrecheckError(f"the report of {drc} holds no antenna rule")
        seconds = time.monotonic() - start
        write_report(args.report, source, box, side, counts, density, listed, antenna_rules, seconds)
    except (tech.TechError, OSError) as error:
        print(f"precheck: {error}", file=sys.stderr)
        return 2

    # Judge against the pending list
    unlisted, stale = judge(counts, listed)
    for rule in sorted(rule for rule, count in counts.items() if count):
        state = "open in signoff/pending" if rule in listed else "FAIL"
        print(f"precheck: {rule}: {counts[rule]} errors, {state}")
    for rule in stale:
        print(f"precheck: {PENDING_NAME}:{rule} is in signoff/pending but has no error: remove the row")
    print(f"precheck: report in {args.report} ({seconds:.0f} s)")
    if unlisted or stale:
        print(f"precheck: FAIL, {len(unlisted)} rules with errors not in signoff/pending, {len(stale)} stale rows")
        return 1
    print("precheck: pass" if not listed else f"precheck: open, {len(listed)} rules listed in signoff/pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
