"""Netlist-kept check of a routed block."""

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from hardlib import tech

CONNECTIONS_SCRIPT = Path(__file__).resolve().with_name("connections.py")


class NetlistError(tech.TechError):
    """A netlist or routed design that cannot be read."""


class Instance:
    def __init__(self, name, master, pins):
        self.name = name
        self.master = master
        self.pins = pins


class Netlist:
    """The instances of one design with their pins' nets, its ports' nets and its supply nets."""

    def __init__(self, name, path):
        self.name = name
        self.path = path
        self.instances = {}
        self.ports = {}
        self.supply = set()

    @property
    def nets(self):
        pins = [net for instance in self.instances.values() for net in instance.pins.values()]
        return {net for net in pins + list(self.ports.values()) if net is not None}


def run_tool(command, where, what):
    """Run a tool and fail with the last lines of its output when it exits with an error."""
    if shutil.which(command[0]) is None:
        raise NetlistError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            errors="replace")
    if result.returncode != 0:
        lines = [line for line in result.stdout.splitlines() if line.strip()]
        errors = [line for line in lines if re.search(r"ERROR|\[WARNING [A-Z]+-\d+\] .*error", line)]
        errors = errors or lines[-3:] or ["no output"]
        status = f"signal {-result.returncode}" if result.returncode < 0 else f"exit {result.returncode}"
        raise NetlistError(f"{where}: {what} failed ({status}): {' '.join(errors[:3])}")
    return result.stdout


def read_json(path, where):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"{where}: no readable JSON from the reader ({error})") from None


# Structural Verilog through Yosys


def bit_names(netnames):
    """The name of each Yosys signal bit, preferring names Yosys does not hide and then the shortest."""
    names = {}
    for name, entry in sorted(netnames.items()):
        bits = entry["bits"]
        offset, upto = entry.get("offset", 0), entry.get("upto", 0)
        for position, bit in enumerate(bits):
            if len(bits) == 1 and offset == 0:
                label = name
            else:
                label = f"{name}[{offset + (len(bits) - 1 - position if upto else position)}]"
            rank = (entry.get("hide_name", 0), len(label), label)
            if bit not in names or rank < names[bit]:
                names[bit] = rank
    return {bit: rank[2] for bit, rank in names.items()}


def pin_nets(name, connections, nets, path):
    """Nets of each pin of a Yosys cell, bus pins split as PIN[INDEX]."""
    pins = {}
    for pin, bits in connections.items():
        if pin.startswith("$"):
            raise NetlistError(f"{path}: instance {name} connects its pins by position, and the check needs "
                               f"their names")
        if not bits:
            pins[pin] = None
        for position, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"{path}: pin {pin} of instance {name} is tied to the constant {bit}, which "
                                   f"the check does not follow")
            if bit not in nets:
                raise NetlistError(f"{path}: pin {pin} of instance {name} is on a signal that Yosys names nowhere")
            pins[pin if len(bits) == 1 else f"{pin}[{position}]"] = nets[bit]
    return pins


def read_verilog(path, top):
    """The instances, pin nets and ports of module top in a structural Verilog file, read by Yosys."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: Verilog netlist not found")

    # Write the netlist as JSON, with every Yosys warning an error
    with tempfile.TemporaryDirectory(prefix="netlist_") as folder:
        out = Path(folder) / "netlist.json"
        run_tool(["yosys", "-q", "-e", ".*", "-f", "verilog", "-o", str(out), str(path)], path, "Yosys")
        modules = read_json(out, path).get("modules", {})
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")

    # Refuse hierarchy, because the routed design holds flattened names
    module = modules[top]
    netlist = Netlist(top, path)
    nets = bit_names(module.get("netnames", {}))
    for name, cell in sorted(module.get("cells", {}).items()):
        if cell["type"] in modules:
            raise NetlistError(f"{path}: instance {name} is a module of this file ({cell['type']}), and "
                               f"hierarchical netlists are not supported")
        if cell["type"].startswith("$"):
            raise NetlistError(f"{path}: module {top} holds logic ({cell['type']} {name}), not only instances")
        netlist.instances[name] = Instance(name, cell["type"], pin_nets(name, cell["connections"], nets, path))

    # Read the ports, bus ports split by bit
    for port, entry in module.get("ports", {}).items():
        for bit in entry["bits"]:
            if isinstance(bit, str):
                raise NetlistError(f"{path}: port {port} is tied to the constant {bit}")
        labels = bit_names({port: {**module["netnames"][port], "hide_name": 0}})
        for bit in entry["bits"]:
            netlist.ports[labels[bit]] = nets[bit]
    return netlist


# Routed design through OpenROAD's database


def unescape(name):
    """A name of OpenROAD's database without the backslashes it puts before bus and divider characters."""
    return re.sub(r"\\(.)", r"\1", name)


def read_routed(odb=None, def_path=None, lef=()):
    """The instances, pin nets and ports of a routed design from an OpenROAD database, or from LEF and DEF."""
    source = Path(odb or def_path)
    for path, what in [(source, "OpenROAD database" if odb else "DEF")] + [(Path(file), "LEF") for file in lef]:
        if not path.is_file():
            raise NetlistError(f"{path}: {what} not found")

    # Write the connections as JSON from OpenROAD's Python
    with tempfile.TemporaryDirectory(prefix="routed_") as folder:
        out = Path(folder) / "routed.json"
        command = ["openroad", "-python", "-no_splash", "-exit", str(CONNECTIONS_SCRIPT), "--out", str(out)]
        command += ["--odb", str(odb)] if odb else [item for file in lef for item in ("--lef", str(file))] + [
            "--def", str(def_path)]
        run_tool(command, source, "OpenROAD")
        data = read_json(out, source)

    design = Netlist(unescape(data["design"]), source)
    design.supply = {unescape(net) for net in data["supply"]}
    for name, entry in data["instances"].items():
        pins = {pin: None if net is None else unescape(net) for pin, net in entry["pins"].items()}
        design.instances[unescape(name)] = Instance(unescape(name), entry["master"], pins)
    design.ports = {unescape(port): None if net is None else unescape(net) for port, net in data["ports"].items()
                    if net is None or unescape(net) not in design.supply}
    return design


# Comparison


def endpoints(design, kept):
    """Each pin of a kept instance, and each port, as {endpoint: net}, without supply nets."""
    found = {}
    for name in kept:
        for pin, net in design.instances[name].pins.items():
            if net is not None:
                found[(name, pin)] = net
    for port, net in design.ports.items():
        if net is not None:
            found[("port", port)] = net
    return found


def label(endpoint):
    return f"port {endpoint[1]}" if endpoint[0] == "port" else f"{endpoint[0]}/{endpoint[1]}"


class Nets:
    """The endpoints of a design grouped by net."""

    def __init__(self, found, supply=()):
        self.found = found
        self.supply = set(supply)
        self.groups = {}
        for endpoint, net in found.items():
            self.groups.setdefault(net, set()).add(endpoint)

    def mates(self, endpoint):
        """The other endpoints on the net of an endpoint."""
        return frozenset(self.groups[self.found[endpoint]] - {endpoint})

    def describe(self, endpoint):
        net = self.found.get(endpoint)
        if net is None:
            return "no net"
        if net in self.supply:
            return f"supply net {net}"
        others = sorted(label(other) for other in self.mates(endpoint))
        return f"{net} ({', '.join(others) if others else 'alone'})"


def compare(netlist, design, tap):
    """Differences between the netlist and the routed design, and the names of the taps left out.

    Nets are compared by the pins they join, so a net renamed in routing is the same net.
    """
    differences, taps = [], []
    if design.name != netlist.name:
        differences.append(f"design: netlist module {netlist.name}, routed design {design.name}")

    # Compare instances and masters
    kept = []
    for name in sorted(netlist.instances):
        master = netlist.instances[name].master
        if name not in design.instances:
            differences.append(f"removed: {name} ({master})")
        elif design.instances[name].master != master:
            differences.append(f"swapped: {name} is {master} in the netlist and {design.instances[name].master} "
                               f"in the routed design")
        else:
            kept.append(name)
    for name in sorted(set(design.instances) - set(netlist.instances)):
        if design.instances[name].master == tap:
            taps.append(name)
        else:
            differences.append(f"added: {name} ({design.instances[name].master})")

    # Compare the pins on each net. Supply pins are not in the netlist, so a supply net on a pin that the
    # netlist leaves unconnected is expected.
    expected = Nets(endpoints(netlist, kept))
    found = Nets(endpoints(design, kept), design.supply)
    for endpoint in sorted(set(expected.found) | set(found.found), key=label):
        supplied = found.found.get(endpoint) in design.supply
        if endpoint not in expected.found and supplied:
            continue
        if endpoint in expected.found and endpoint in found.found and not supplied \
                and expected.mates(endpoint) == found.mates(endpoint):
            continue
        differences.append(f"rewired: {label(endpoint)} is on {expected.describe(endpoint)} in the netlist and on "
                           f"{found.describe(endpoint)} in the routed design")
    return differences, taps


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def counts(masters):
    return ", ".join(f"{master} {count}" for master, count in sorted(Counter(masters).items())) or "none"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a routed design keeps the structural netlist")
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--top", required=True)
    routed = parser.add_mutually_exclusive_group(required=True)
    routed.add_argument("--odb", help="OpenROAD database of the routed design")
    routed.add_argument("--def", dest="def_path", help="DEF of the routed design, read with --lef")
    parser.add_argument("--lef", action="append", default=[], help="LEF file for --def, technology first")
    parser.add_argument("--tap", help="tap cell master (default from tech/template.toml)")
    arguments = parser.parse_args(argv)
    source = arguments.odb or arguments.def_path

    try:
        if arguments.def_path and not arguments.lef:
            raise NetlistError(f"{source}: a DEF needs its LEF files (--lef)")
        tap = arguments.tap or tech.load_template().tap_cell
        netlist = read_verilog(arguments.verilog, arguments.top)
        print(f"netlist: read {arguments.verilog} with Yosys, module {netlist.name}, {len(netlist.instances)} "
              f"instances ({counts(instance.master for instance in netlist.instances.values())}), "
              f"{len(netlist.nets)} nets")
        design = read_routed(arguments.odb, arguments.def_path, arguments.lef)
        print(f"netlist: read {source} with OpenROAD, design {design.name}, {len(design.instances)} instances "
              f"({counts(instance.master for instance in design.instances.values())}), "
              f"{len(design.nets - design.supply)} signal nets")
    except tech.TechError as error:
        print(f"netlist: {error}")
        print("netlist: FAILED, an input cannot be read")
        return 2

    differences, taps = compare(netlist, design, tap)
    print(f"netlist: left out {plural(len(taps), tap + ' instance')} that the netlist does not hold")
    for difference in differences:
        print(f"netlist: {difference}")
    if differences:
        print(f"netlist: FAILED, {plural(len(differences), 'difference')} between {source} "
              f"and {arguments.verilog}")
        return 1
    connections = sum(len([net for net in instance.pins.values() if net]) for instance in netlist.instances.values())
    print(f"netlist: passed, {source} holds the {len(netlist.instances)} instances, {connections} pin "
          f"connections and {len(netlist.ports)} ports of {arguments.verilog}, each pin with the same pins on "
          f"its net")
    return 0


if __name__ == "__main__":
    sys.exit(main())
