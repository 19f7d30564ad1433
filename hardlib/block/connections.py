"""Connections of a routed design, read by OpenROAD's Python."""

# OpenROAD runs this file with its own interpreter (openroad -python), which holds the odb module but not
# the project's packages, so it imports nothing of hardlib.

import argparse
import json

import odb


def read_database(arguments):
    """The block of an OpenROAD database, or of LEF files and a DEF read into a new one."""
    database = odb.dbDatabase.create()
    if arguments.odb:
        odb.read_db(database, arguments.odb)
    else:
        for lef in arguments.lef:
            odb.read_lef(database, lef)
        odb.read_def(database.getTech(), arguments.def_path)
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise SystemExit("connections: the database holds no block")
    return block


def describe(block):
    """Instances with masters and pin nets, ports with nets, and the supply nets."""
    instances = {}
    for instance in block.getInsts():
        pins = {}
        for terminal in instance.getITerms():
            net = terminal.getNet()
            pins[terminal.getMTerm().getName()] = net.getName() if net else None
        instances[instance.getName()] = {"master": instance.getMaster().getName(), "pins": pins}
    ports = {}
    for terminal in block.getBTerms():
        net = terminal.getNet()
        ports[terminal.getName()] = net.getName() if net else None
    supply = sorted(net.getName() for net in block.getNets() if net.getSigType() in ("POWER", "GROUND"))
    return {"design": block.getName(), "instances": instances, "ports": ports, "supply": supply}


def main():
    parser = argparse.ArgumentParser(description="Write the connections of a routed design as JSON")
    parser.add_argument("--odb", help="OpenROAD database")
    parser.add_argument("--lef", action="append", default=[], help="LEF file, before --def")
    parser.add_argument("--def", dest="def_path", help="DEF file")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    if bool(arguments.odb) == bool(arguments.def_path):
        raise SystemExit("connections: give either --odb or --def")
    with open(arguments.out, "w") as stream:
        json.dump(describe(read_database(arguments)), stream, indent=1, sort_keys=True)


if __name__ == "__main__":
    main()
