"""Load and slew limits of the routed block."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from hardlib import tech
from hardlib.block import pending
from hardlib.block.netlist import read_verilog
from hardlib.views.liberty import read_liberty

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
PICOFARAD = 1e-12
NANOSECOND = 1e-9
PENDING_NAME = "limits"

# OpenSTA gives capacitance in farads and slew in seconds, whatever the Liberty units. The annotation
# report goes through a string so that its lines cannot interleave with the pin lines.
STA_SCRIPT = r"""
proc limits_slews {pin} {
    # Take each edge's worst over the pin's vertices
    set vertices [$pin vertices]
    if {[llength $vertices] == 0} {
        error "pin [get_full_name $pin] has no timing vertex"
    }
    set rise 0.0
    set fall 0.0
    foreach vertex $vertices {
        set rise [expr {max($rise, [$vertex slew rise max])}]
        set fall [expr {max($fall, [$vertex slew fall max])}]
    }
    return [format "%.9e %.9e" $rise $fall]
}

proc limits_bound {bounded_pins scene} {
    # Collect the pins to bound
    set bounds [dict create]
    foreach bound $bounded_pins {
        dict set bounds [lrange $bound 0 1] [lindex $bound 2]
    }

    # Annotate their slews
    set instances [sta::leaf_instance_iterator]
    while {[$instances has_next]} {
        set instance [$instances next]
        set name [get_full_name $instance]
        set pins [$instance pin_iterator]
        while {[$pins has_next]} {
            set pin [$pins next]
            set key [list $name [get_property $pin name]]
            if {![dict exists $bounds $key]} {
                continue
            }
            set vertices [$pin vertices]
            if {[llength $vertices] == 0} {
                error "pin $name/[get_property $pin name] to bound has no timing vertex"
            }
            foreach vertex $vertices {
                foreach edge {rise fall} {
                    sta::set_annotated_slew $vertex $scene max $edge [dict get $bounds $key]
                }
            }
            dict unset bounds $key
        }
        $pins finish
    }
    $instances finish
    if {[dict size $bounds] > 0} {
        error "no pin [join [dict keys $bounds] {, }] to bound"
    }
}

proc limits_main {} {
    global liberty_file verilog_file top sdc_file spef_file bounded_pins

    # Read the design and its parasitics
    read_liberty $liberty_file
    read_verilog $verilog_file
    link_design $top
    read_sdc $sdc_file
    read_spef $spef_file

    # Choose the delay calculator
    # dmp_ceff_elmore, OpenSTA's default, degrades each load pin's slew by the Elmore delay of its wire.
    # When its driver model fails, it gives the loads the driver's slew instead, and it reports that only
    # under the dcalc_error debug flag.
    set_delay_calculator dmp_ceff_elmore
    sta::set_debug dcalc_error 1

    # Find the slews
    set scene [sta::cmd_scene]
    limits_bound $bounded_pins $scene
    sta::find_delays

    # Report drivers without parasitics
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set annotation [sta::redirect_string_end]
    puts "limits annotation begin"
    foreach line [split [string trimright $annotation "\n"] "\n"] {
        puts $line
    }
    puts "limits annotation end"

    # Report every signal pin of every instance
    set count 0
    set instances [sta::leaf_instance_iterator]
    while {[$instances has_next]} {
        set instance [$instances next]
        set name [get_full_name $instance]
        set pins [$instance pin_iterator]
        while {[$pins has_next]} {
            set pin [$pins next]
            if {[$pin is_pwr_gnd]} {
                continue
            }
            incr count
            set port [get_property $pin name]
            set direction [get_property $pin direction]
            set net [$pin net]
            if {$net eq "NULL" && $direction eq "output"} {
                puts "open $name $port output [limits_slews $pin]"
            } elseif {$net eq "NULL"} {
                puts "open $name $port $direction"
            } elseif {$direction eq "output"} {
                puts [format "output %s %s %.9e %.9e %.9e %s" $name $port \
                          [$net capacitance $scene max] [$net pin_capacitance $scene max] \
                          [$net wire_capacitance $scene max] [limits_slews $pin]]
            } elseif {$direction eq "input"} {
                if {[llength [sta::net_driver_pins $net]] == 0} {
                    puts "undriven $name $port"
                    continue
                }
                puts "input $name $port [limits_slews $pin]"
            } else {
                puts "other $name $port $direction"
            }
        }
        $pins finish
    }
    $instances finish

    # Report every port of the top design
    set ports [[sta::top_instance] pin_iterator]
    while {[$ports has_next]} {
        set pin [$ports next]
        incr count
        set name [get_full_name $pin]
        set direction [get_property $pin direction]
        set connections {}
        set connected [$pin connected_pin_iterator]
        while {[$connected has_next]} {
            set other [$connected next]
            if {![$other is_top_level_port] && ![$other is_pwr_gnd]} {
                lappend connections [get_full_name [$other instance]] [get_property $other name]
            }
        }
        $connected finish
        set term [$pin term]
        set net NULL
        if {$term ne "NULL"} {
            set net [$term net]
        }
        if {$direction ne "input" && $direction ne "output"} {
            puts "port other $name $direction"
        } elseif {$direction eq "output" && ($net eq "NULL" || [llength [sta::net_driver_pins $net]] == 0)} {
            puts [string trimright "port undriven $name [join $connections]"]
        } else {
            puts [string trimright "port $direction $name [limits_slews $pin] [join $connections]"]
        }
    }
    $ports finish
    puts "limits end $count"
}

if {[catch limits_main message]} {
    puts "limits error: $message"
    exit 1
}
"""

PIN_LINE = re.compile(r"(output|input|open|undriven|other) (\S+) (\S+)(?: (.*))?")
PORT_LINE = re.compile(r"port (input|output|undriven|other) (\S+)(?: (.*))?")
BLACK_BOX_LINE = re.compile(r"Warning \d+: .*, module (\S+) not found\. Creating black box for (\S+)\.")
ANNOTATION_LINE = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
CALCULATOR_LINE = re.compile(r"delay_calc: \S+ failed - .*")


class LimitsError(tech.TechError):
    """An input, or an OpenSTA run, that leaves a limit undecided."""


class Library:
    """Pin limits of one Liberty file, in farads and seconds."""

    def __init__(self, path):
        self.path = Path(path)
        self.top = read_liberty(self.path)
        self.name = self.top.name
        self.time = self.unit_scale(self.top.attributes.get("time_unit"), TIME_UNITS, "time_unit")
        load_unit = self.top.complex_values("capacitive_load_unit")
        if len(load_unit) != 1 or len(load_unit[0]) != 2:
            raise LimitsError(f"{self.path}: needs one capacitive_load_unit (value, unit), found {load_unit!r}")
        self.capacitance = self.unit_scale("".join(load_unit[0]), CAPACITANCE_UNITS, "capacitive_load_unit")
        self.cells = {cell.name: cell for cell in self.top.children("cell")}
        self.pins = {}

    def unit_scale(self, text, units, what):
        match = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text or "")
        if not match or match.group(2).lower() not in units:
            raise LimitsError(f"{self.path}: {what} '{text}' is not one of {', '.join(units)} with a factor")
        return self.number(match.group(1), what) * units[match.group(2).lower()]

    def number(self, text, what):
        return figure(text, what, self.path)

    def limit(self, group, name, default, where, scale):
        text = group.attributes.get(name, self.top.attributes.get(default) if default else None)
        if text is None:
            fallback = f" and the library has no {default}" if default else ""
            raise LimitsError(f"{self.path}: {where} has no {name}{fallback}")
        return self.number(text, f"{where} {name}") * scale

    def default_transition(self):
        """The library's default_max_transition in seconds, the limit of a pin without its own."""
        return self.limit(self.top, "default_max_transition", None, f"library {self.name}", self.time)

    def cell_pins(self, cell_name):
        """Signal pins of a cell as {pin: (direction, limits)}, with limits in farads or seconds."""
        if cell_name in self.pins:
            return self.pins[cell_name]
        cell = self.cells.get(cell_name)
        if cell is None:
            raise LimitsError(f"{self.path}: no cell {cell_name}")
        if cell.children("bus") or cell.children("bundle"):
            raise LimitsError(f"{self.path}: cell {cell_name} has bus or bundle pins, which are not supported")
        pins = {}
        for group in cell.children("pin"):
            for pin in group.arguments:
                where = f"pin {cell_name}/{pin}"
                direction = group.attributes.get("direction")
                if direction == "input":
                    limits = {"max_transition": self.limit(group, "max_transition", "default_max_transition",
                                                           where, self.time)}
                elif direction == "output":
                    limits = {"min_capacitance": self.limit(group, "min_capacitance", None, where,
                                                            self.capacitance),
                              "max_capacitance": self.limit(group, "max_capacitance", "default_max_capacitance",
                                                            where, self.capacitance),
                              "max_transition": self.limit(group, "max_transition", "default_max_transition",
                                                           where, self.time)}
                else:
                    raise LimitsError(f"{self.path}: {where} has direction {direction!r}, and only input and "
                                      f"output pins are supported")
                pins[pin] = (direction, limits)
        self.pins[cell_name] = pins
        return pins


def read_pending(path, top):
    """Cells whose pins the check of block top leaves open, from its TOP:limits:CELL rows of signoff/pending."""
    return pending.read_rows(path, f"{top}:{PENDING_NAME}", "limits", "cell", LimitsError)


def design_pins(library, verilog, top, open_cells=()):
    """Every signal pin of the netlist as {(instance, pin): (cell, direction, limits)}, and the pins left open.

    An instance of a cell in open_cells has no Liberty yet. Its pins, and every pin on a net that
    reaches one of them, are left open as {(instance, pin): cell}, because their loads and slews
    depend on pins that the Liberty does not describe.
    """
    netlist = read_verilog(verilog, top)
    pins, left = {}, {}
    unknown = {instance.master for instance in netlist.instances.values()} - set(library.cells) - set(open_cells)
    if unknown:
        raise LimitsError(f"{verilog}: no cell {', '.join(sorted(unknown))} in {library.path}")
    stale = sorted(set(open_cells) - {instance.master for instance in netlist.instances.values()})
    if stale:
        raise LimitsError(f"{verilog}: no instance of {', '.join(stale)}, which signoff/pending leaves open; "
                          f"remove the row")
    reached = {}
    for instance in netlist.instances.values():
        if instance.master in open_cells:
            for pin, net in instance.pins.items():
                left[(instance.name, pin)] = instance.master
                if net is not None:
                    reached[net] = instance.master
    for instance in netlist.instances.values():
        if instance.master in open_cells:
            continue
        cell_pins = library.cell_pins(instance.master)
        supplies = {group.name for group in library.cells[instance.master].children("pg_pin")}
        for pin in instance.pins:
            if pin not in cell_pins and pin not in supplies:
                raise LimitsError(f"{verilog}: instance {instance.name} connects pin {pin}, which cell "
                                  f"{instance.master} does not have in {library.path}")
        for pin, (direction, limits) in cell_pins.items():
            key = (instance.name, pin)
            net = instance.pins.get(pin)
            if net in reached:
                left[key] = reached[net]
            else:
                pins[key] = (instance.master, direction, limits)
    return netlist, pins, left


def tcl_string(text):
    return '"' + re.sub(r'([\\"$\[\]])', r"\\\1", str(text)) + '"'


def write_script(path, liberty, verilog, top, sdc, spef, bounds=None):
    """Write the OpenSTA script, with the slews of bounds {(instance, pin): seconds} set before the delays."""
    bounded = " ".join(f"[list {tcl_string(instance)} {tcl_string(pin)} {slew:.9e}]"
                       for (instance, pin), slew in sorted((bounds or {}).items()))
    header = [
        f"set liberty_file {tcl_string(liberty)}",
        f"set verilog_file {tcl_string(verilog)}",
        f"set top {tcl_string(top)}",
        f"set sdc_file {tcl_string(sdc)}",
        f"set spef_file {tcl_string(spef)}",
        f"set bounded_pins [list {bounded}]",
    ]
    Path(path).write_text("# Load and slew limits of the routed block\n" + "\n".join(header) + "\n" + STA_SCRIPT)


def run_sta(script, where):
    sta = shutil.which("sta")
    if sta is None:
        raise LimitsError("sta is not on PATH")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    lines = run.stdout.strip().splitlines()
    errors = [line for line in lines if line.startswith("limits error:")]
    if run.returncode != 0 or errors:
        detail = (errors or lines or ["no output"])[-1]
        raise LimitsError(f"{where}: OpenSTA exited with code {run.returncode} ({detail})")
    return run.stdout


def figure(text, line, where):
    try:
        value = float(text)
    except ValueError:
        raise LimitsError(f"{where}: '{text}' is not a number in '{line}'") from None
    if not math.isfinite(value) or value < 0:
        raise LimitsError(f"{where}: '{text}' is not a finite figure of at least 0 in '{line}'")
    return value


class Report(dict):
    """Pin figures of the OpenSTA output as {(instance, pin): (kind, values)}.

    ports holds the ports of the top design as {port: (kind, values, connections)}, where connections
    are the (instance, pin) on the port's net.
    """

    def __init__(self):
        super().__init__()
        self.ports = {}


def port_entry(line, where):
    """A port line as (port, (kind, values, connections)), or None when the line is not a port line."""
    match = PORT_LINE.fullmatch(line)
    if match is None:
        return None
    kind, name, rest = match.groups()
    fields = rest.split() if rest else []
    if kind in ("input", "output") and len(fields) >= 2 and len(fields) % 2 == 0:
        values, names = [figure(field, line, where) for field in fields[:2]], fields[2:]
    elif kind == "undriven" and len(fields) % 2 == 0:
        values, names = [], fields
    elif kind == "other" and len(fields) == 1:
        values, names = fields, []
    else:
        raise LimitsError(f"{where}: unknown line '{line}'")
    return name, (kind, values, tuple(zip(names[0::2], names[1::2])))


def pin_values(kind, fields, line, where):
    """The values of a pin line: rise and fall slews in seconds, after the capacitances of an output."""
    if kind == "output" and len(fields) == 5:
        return [figure(field, line, where) for field in fields]
    if kind == "input" and len(fields) == 2:
        return [figure(field, line, where) for field in fields]
    if kind == "open" and fields[:1] == ["output"] and len(fields) == 3:
        return [figure(field, line, where) for field in fields[1:]]
    if kind in ("open", "other") and len(fields) == 1 and fields != ["output"]:
        return fields
    if kind == "undriven" and not fields:
        return []
    raise LimitsError(f"{where}: unknown line '{line}'")


def parse_report(text, where, open_cells=()):
    """Pin and port figures of the OpenSTA output as a Report; fail on drivers without parasitics.

    An output line holds the net's capacitance, pin capacitance and wire capacitance and the pin's rise
    and fall slews, an input line the pin's rise and fall slews. OpenSTA counts an output without a net
    as a driver without parasitics, which it cannot have, so the check does not. OpenSTA's warning that it
    makes a black box of an instance is read only for the cells of open_cells, which have no Liberty yet.
    """
    pins, annotation, counts, section, ended = Report(), None, {}, None, None
    open_outputs = set()
    for line in text.splitlines():
        if ended is not None:
            raise LimitsError(f"{where}: line '{line}' follows the end of the report")
        if CALCULATOR_LINE.fullmatch(line):
            raise LimitsError(f"{where}: OpenSTA's delay calculator failed ('{line}'), so it gave the loads of "
                              f"a net their driver's slew without the wire's degradation")
        box = BLACK_BOX_LINE.fullmatch(line)
        if box and section is None:
            if box.group(1) not in open_cells:
                raise LimitsError(f"{where}: OpenSTA found no Liberty cell {box.group(1)} for {box.group(2)}")
            continue

        # Read the annotation report
        if line == "limits annotation begin":
            if annotation is not None:
                raise LimitsError(f"{where}: the annotation report appears twice")
            annotation, section = [], "annotation"
            continue
        if line == "limits annotation end":
            if section != "annotation":
                raise LimitsError(f"{where}: annotation end without its begin")
            section = "pins"
            continue
        if section == "annotation":
            match = ANNOTATION_LINE.fullmatch(line)
            if match:
                category = match.group(2)
                counts[category] = int(match.group(1))
            elif re.fullmatch(r" \S+", line) and counts:
                annotation.append((category, line.strip()))
            elif re.fullmatch(r"  \S+", line) and annotation and annotation[-1][0] in ("partially unannotated",
                                                                                       "load"):
                annotation.append(("load", line.strip()))
            else:
                raise LimitsError(f"{where}: unknown line '{line}' in the annotation report")
            continue

        # Read the pin and port lines
        if line.startswith("limits end "):
            ended = line.split()[2]
            continue
        port = port_entry(line, where) if section == "pins" else None
        if port:
            if port[0] in pins.ports:
                raise LimitsError(f"{where}: port {port[0]} is reported twice")
            pins.ports[port[0]] = port[1]
            continue
        match = PIN_LINE.fullmatch(line)
        if section != "pins" or match is None:
            raise LimitsError(f"{where}: unknown line '{line}'")
        kind, instance, pin, rest = match.groups()
        values = pin_values(kind, rest.split() if rest else [], line, where)
        if (instance, pin) in pins:
            raise LimitsError(f"{where}: pin {instance}/{pin} is reported twice")
        pins[(instance, pin)] = (kind, values)
        if kind == "open" and rest.split()[0] == "output":
            open_outputs.add(f"{instance}/{pin}")

    # Check the report is whole
    if annotation is None or section != "pins":
        raise LimitsError(f"{where}: the parasitic annotation report is missing or cut short")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise LimitsError(f"{where}: the annotation report lacks a count of unannotated drivers")
    if ended is None:
        raise LimitsError(f"{where}: the report has no end line, so OpenSTA stopped early")
    if ended != str(len(pins) + len(pins.ports)):
        raise LimitsError(f"{where}: the report ends with a count of {ended}, but lists {len(pins)} pins and "
                          f"{len(pins.ports)} ports")
    for name in counts:
        listed = sum(1 for category, _ in annotation if category == name)
        if listed != counts[name]:
            raise LimitsError(f"{where}: the annotation report counts {counts[name]} {name} drivers but lists "
                              f"{listed}")
    annotation = [(category, name) for category, name in annotation
                  if category != "unannotated" or name not in open_outputs]
    if annotation:
        bare = sum(1 for category, _ in annotation if category == "unannotated")
        raise LimitsError(f"{where}: {bare} drivers have no parasitics and {counts['partially unannotated']} "
                          f"have some loads without them ({', '.join(name for _, name in annotation[:8])}), so "
                          f"the SPEF does not cover the design")
    return pins


def output_slew(kind, values):
    """The worst of the rise and fall slew of an output pin's report entry."""
    return max(values[3:5] if kind == "output" else values)


def compare(expected, reported, library, where, left=()):
    """Violations as (pin, what, figure, limit name, limit) in pF or ns, in the order of the design pins.

    Each slew is the worst of rise and fall. The pins of left are not judged.
    """
    reported = {key: value for key, value in reported.items() if key not in left}
    extra = sorted(set(reported) - set(expected))
    if extra:
        names = ", ".join(f"{instance}/{pin}" for instance, pin in extra[:8])
        raise LimitsError(f"{where}: OpenSTA reports pins that are not in the netlist ({names})")
    missing = [key for key in expected if key not in reported]
    if missing:
        names = ", ".join(f"{instance}/{pin}" for instance, pin in missing[:8])
        raise LimitsError(f"{where}: {len(missing)} pins of the design are absent from the OpenSTA output ({names})")

    violations = []
    for (instance, pin), (cell, direction, limits) in expected.items():
        kind, values = reported[(instance, pin)]
        name = f"{instance}/{pin}"
        if kind == "other" or (kind in ("input", "output") and kind != direction):
            raise LimitsError(f"{where}: OpenSTA reports {name} as {kind}, but {cell}/{pin} is an {direction} "
                              f"in {library.path}")
        if kind == "undriven" or (kind == "open" and direction == "input"):
            raise LimitsError(f"{where}: input {name} is not driven, so its slew is undefined")

        # Compare the load and slew of an output
        if direction == "output":
            if kind == "output" and values[2] == 0:
                raise LimitsError(f"{where}: the net of {name} has no wire capacitance, so its SPEF net has no "
                                  f"*CAP section or no capacitance in it")
            load = values[0] if kind == "output" else 0.0
            if load > limits["max_capacitance"]:
                violations.append((name, "load", load / PICOFARAD, "max_capacitance",
                                   limits["max_capacitance"] / PICOFARAD))
            if load < limits["min_capacitance"]:
                violations.append((name, "load", load / PICOFARAD, "min_capacitance",
                                   limits["min_capacitance"] / PICOFARAD))
            slew = output_slew(kind, values)
            if slew > limits["max_transition"]:
                violations.append((name, "slew", slew / NANOSECOND, "max_transition",
                                   limits["max_transition"] / NANOSECOND))
            continue

        # Compare the slew of an input
        slew = max(values)
        if slew > limits["max_transition"]:
            violations.append((name, "slew", slew / NANOSECOND, "max_transition",
                               limits["max_transition"] / NANOSECOND))
    return violations


def compare_ports(ports, library, where, left=()):
    """Slew violations of the output ports as in compare, the slews judged as {port: slew} and the ports
    left open as {port: cell}.

    A port has no Liberty pin, so an output port's slew is judged against the library's
    default_max_transition. An output port on the net of a pin in left is left open with it. Fails on an
    input port with a rise or fall slew of 0, which OpenSTA gives a port that the SDC sets no
    set_input_transition or set_driving_cell for.
    """
    undefined = [name for name, (kind, values, _) in ports.items() if kind == "input" and min(values) == 0]
    if undefined:
        raise LimitsError(f"{where}: input port {', '.join(undefined)} has no set_input_transition or "
                          f"set_driving_cell for each edge in the SDC, or one of 0, so OpenSTA gives it a slew of 0 "
                          f"and the slews it drives are undefined")
    violations, judged, opened, limit = [], {}, {}, None
    for name, (kind, values, connections) in ports.items():
        if kind == "other":
            raise LimitsError(f"{where}: port {name} is {values[0]}, and only input and output ports are supported")
        if kind == "input":
            continue
        reached = [left[key] for key in connections if key in left]
        if reached:
            opened[name] = reached[0]
            continue
        if kind == "undriven":
            raise LimitsError(f"{where}: output port {name} is not driven, so its slew is undefined")
        if limit is None:
            limit = library.default_transition()
        judged[name] = max(values)
        if judged[name] > limit:
            violations.append((name, "slew", judged[name] / NANOSECOND, "default_max_transition",
                               limit / NANOSECOND))
    return violations, judged, opened


def open_input_bounds(expected, left, library):
    """{(instance, pin): max_transition} of the open input pins of instances that have judged pins.

    OpenSTA gives such a pin a slew without the cell that has no Liberty, 0 when that cell drives it, and
    the judged outputs of its instance take their slews from it. The check sets it to its own max_transition,
    the most its limit allows, so the slews that follow from it are upper bounds.
    """
    cells = {instance: cell for (instance, _), (cell, _, _) in expected.items()}
    bounds = {}
    for instance, pin in left:
        if instance not in cells:
            continue
        direction, limits = library.cell_pins(cells[instance])[pin]
        if direction == "input":
            bounds[(instance, pin)] = limits["max_transition"]
    return bounds


def extremes(expected, reported, ports=()):
    """The least and greatest output load and the greatest load slew, each with its pin.

    The load slews are those of the instance inputs and of ports, a list of (slew, port) for output ports.
    """
    loads, slews = [], list(ports)
    for key, (_, direction, _) in expected.items():
        kind, values = reported[key]
        name = f"{key[0]}/{key[1]}"
        if direction == "output":
            loads.append((values[0] if kind == "output" else 0.0, name))
        elif kind == "input":
            slews.append((max(values), name))
    return (min(loads) if loads else None, max(loads) if loads else None, max(slews) if slews else None)


def greatest_output_slew(expected, reported):
    """The greatest slew of an output pin with its pin, or None."""
    slews = [(output_slew(*reported[key]), f"{key[0]}/{key[1]}")
             for key, (_, direction, _) in expected.items() if direction == "output"]
    return max(slews) if slews else None


def check(corner, liberty, verilog, spef, sdc, top, open_cells=()):
    """Violations of the pins and of the output ports, and the number of each judged."""
    for path, what in ((liberty, "Liberty"), (verilog, "Verilog netlist"), (spef, "SPEF"), (sdc, "SDC")):
        if not Path(path).is_file():
            raise LimitsError(f"{path}: {what} file not found")

    # Read limits and the design
    library = Library(liberty)
    if not library.name.endswith(f"_{corner}"):
        raise LimitsError(f"{liberty}: library {library.name} is not of corner {corner}")
    print(f"limits: {corner} read {len(library.cells)} cells from {liberty}")
    netlist, expected, left = design_pins(library, verilog, top, open_cells)
    print(f"limits: {corner} read {len(netlist.instances)} instances with {len(expected)} signal pins from {verilog}")
    for cell in sorted(set(left.values())):
        names = sorted(f"{instance}/{pin}" for (instance, pin), owner in left.items() if owner == cell)
        print(f"limits: {corner} open, {len(names)} pins on the nets of {cell}, which has no Liberty yet "
              f"({top}:{PENDING_NAME}:{cell} in signoff/pending): {', '.join(names[:6])}{' ...' if len(names) > 6 else ''}")
    bounds = open_input_bounds(expected, left, library)
    if bounds:
        names = sorted(f"{instance}/{pin}" for instance, pin in bounds)
        print(f"limits: {corner} sets {len(bounds)} open input pins of judged instances to their max_transition, "
              f"so the slews that follow from them are upper bounds: {', '.join(names[:6])}"
              f"{' ...' if len(names) > 6 else ''}")

    # Run OpenSTA
    with tempfile.TemporaryDirectory(prefix="limits_") as folder:
        script = Path(folder) / f"limits_{corner}.tcl"
        write_script(script, *(Path(path).resolve() for path in (liberty, verilog)), top,
                     *(Path(path).resolve() for path in (sdc, spef)), bounds)
        print(f"limits: {corner} running OpenSTA on {spef}")
        text = run_sta(script, spef)
    reported = parse_report(text, f"OpenSTA on {spef}", open_cells)
    print(f"limits: {corner} every driver has parasitics in {spef}, OpenSTA reports {len(reported)} pins")

    # Judge the pins and ports
    violations = compare(expected, reported, library, f"OpenSTA on {spef}", left)
    port_violations, judged, opened = compare_ports(reported.ports, library, f"OpenSTA on {spef}", left)
    for port, cell in opened.items():
        print(f"limits: {corner} open, output port {port} on a net of {cell}")
    inputs = sum(1 for kind, _, _ in reported.ports.values() if kind == "input")
    print(f"limits: {corner} {inputs} input ports have a slew from the SDC, and {len(judged)} output ports are "
          f"judged against default_max_transition, as a port has no Liberty pin")

    # Print the extremes
    least, greatest, slowest = extremes(expected, reported, [(slew, port) for port, slew in judged.items()])
    if least:
        print(f"limits: {corner} least load {least[0] / PICOFARAD:.5f} pF at {least[1]}, "
              f"greatest {greatest[0] / PICOFARAD:.5f} pF at {greatest[1]}")
    driver = greatest_output_slew(expected, reported)
    if driver:
        print(f"limits: {corner} greatest output slew {driver[0] / NANOSECOND:.4f} ns at {driver[1]}")
    if slowest:
        print(f"limits: {corner} greatest load slew {slowest[0] / NANOSECOND:.4f} ns at {slowest[1]}")
    return violations, port_violations, len(expected), len(judged)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check pin loads and slews of a routed block against the "
                                                 "Liberty limits")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--pending", default=str(tech.ROOT / "signoff" / "pending"),
                        help="pending list, whose TOP:limits:CELL rows name the cells left open")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    try:
        open_cells = read_pending(arguments.pending, arguments.top)
        violations, port_violations, count, port_count = check(
            corner, arguments.lib, arguments.verilog, arguments.spef, arguments.sdc, arguments.top, open_cells)
    except tech.TechError as error:
        print(f"limits: {corner} ERROR {error}")
        return 2

    for pin, what, value, limit_name, limit in violations + port_violations:
        unit = "pF" if what == "load" else "ns"
        print(f"limits: {corner} violation {pin} {what} {value:.6g} {unit} {limit_name} {limit:.6g} {unit}")
    if violations or port_violations:
        pins = len({violation[0] for violation in violations})
        ports = f" and {len(port_violations)} of {port_count} output ports" if port_violations else ""
        print(f"limits: {corner} FAIL, {pins} of {count} pins{ports} are outside their limits")
        return 1
    print(f"limits: {corner} PASS, all {count} pins are inside their limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
