"""Schematic strike sanity run of the DICE flip-flop."""

import argparse
import concurrent.futures
import dataclasses
import re
import shlex
import sys
import time
from pathlib import Path

from hardlib import tech
from hardlib.char import CharError, measure, phases, spice
from hardlib.char import settings as config
from hardlib.qa import dice
from hardlib.source import read_source
from hardlib.study.sizing_efls import table

GENERATOR = "hardlib/study/dice_sanity.py"
PREFIX = "dice"
CELL = "mvh_dfrbp_dice_x1"
OUT = Path("build/study/dice")
REPORT = Path("doc/dice_sanity.md")
CORNERS = ("tt", "ss")
NS, PS, FC, FF = 1e-9, 1e-12, 1e-15, 1e-15

# Deck nets of the cell's pins
NETS = {"D": "d", "CLK": "clk", "RESET_B": "reset_b", "Q": "q", "Q_N": "q_n", "VDD": "vdd", "VSS": "0"}
INSTANCE = "xdut"
LOAD = 5e-15
EDGE = 100e-12
MAX_STEP = 10e-12
# A level passes within this share of VDD of its rail
BAND = 0.10

# Simulator options
# With the kit's PSP models a 200 fC strike now and then stops ngspice with a too-small time step a few ps into the
# pulse, with gear, trap or a tighter reltol alike. Such a deck runs once more with gear of order 1 (backward
# Euler), which in a trial ran all 128 single-net decks of tt and ss, at four times the time points.
TIMESTEP = re.compile(r"timestep too small", re.I)
FALLBACK = f"{spice.OPTIONS} maxord=1"

# Function checks
# CLK rises at 5 ns and every 10 ns after. D changes 2.5 ns before a rising edge and Q is read 3 ns after it, which
# leaves about 2 ns over CLK to Q at ss.
PERIOD = 10e-9
FIRST_EDGE = 5e-9
SETUP = 2.5e-9
READ_AFTER = 3e-9
HOLD_START = 20e-9
HOLD = 100e-9
TOGGLES = 10

# Strike cases
RELEASE = 1e-9
STORE = 3e-9
CLOCK_LOW = 6e-9
OPPOSITE = {"high": 5.5e-9, "low": 7e-9}
STRIKE = 10e-9
WAIT = 4e-9
TAIL = 0.5e-9
CHARGE = 200e-15
RISE_TAU = 5e-12
FALL_TAU = 50e-12
STATES = (0, 1)
PHASES = ("high", "low")
# The master holds while CLK is high, the slave while CLK is low
HOLDING = {"high": "m", "low": "s"}


class SanityError(CharError):
    """A schematic, run or result that the sanity run cannot judge."""


def say(text):
    spice.say(text, PREFIX)


# Sources

@dataclasses.dataclass(frozen=True)
class Wave:
    """A logic input: its level at the start and the (time, level) changes, each a ramp of EDGE."""

    start: int
    changes: tuple = ()

    def points(self, vdd):
        pairs, level = [(0.0, self.start)], self.start
        for at, new in self.changes:
            if at <= pairs[-1][0]:
                raise SanityError(f"a source changes at {at / NS:g} ns, before its previous change has ended")
            pairs += [(at, level), (at + EDGE, new)]
            level = new
        return " ".join(f"{at:.12g} {value * vdd:.9g}" for at, value in pairs)


def toggling(start, times):
    """A wave that starts at a level and changes to the other at each time."""
    changes, level = [], start
    for at in times:
        level = 1 - level
        changes.append((at, level))
    return Wave(start, tuple(changes))


# Function checks

@dataclasses.dataclass(frozen=True)
class Sample:
    at: float
    pin: str
    level: int
    what: str


@dataclasses.dataclass(frozen=True)
class Check:
    """A function check: the waves of D, CLK and RESET_B and the levels that Q and Q_N must show."""

    name: str
    title: str
    d: Wave
    clk: Wave
    reset: Wave
    samples: tuple
    stop: float

    @property
    def sources(self):
        return {"D": self.d, "CLK": self.clk, "RESET_B": self.reset}


def both(at, level, what):
    return (Sample(at, "Q", level, what), Sample(at, "Q_N", 1 - level, what))


def edge(index):
    return FIRST_EDGE + index * PERIOD


def write_check():
    """Reset, then write 1 and write 0."""
    samples = (*both(1.5 * NS, 0, "in reset"), *both(edge(0) + READ_AFTER, 1, "after writing 1"),
               *both(edge(1) + READ_AFTER, 0, "after writing 0"))
    return Check("write", "reset, write 1, write 0", Wave(1, ((edge(1) - SETUP, 0),)),
                 toggling(0, (edge(0), edge(0) + PERIOD / 2, edge(1))), Wave(0, ((2 * NS, 1),)), samples,
                 edge(1) + PERIOD / 2)


def reset_check():
    """Write 1, then hold RESET_B low over two rising edges with D at 1; the edge after release writes 1 again."""
    clock = [at for index in range(4) for at in (edge(index), edge(index) + PERIOD / 2)][:-1]
    fall, release = edge(0) + 6 * NS, edge(3) - 3 * NS
    samples = (*both(edge(0) + READ_AFTER, 1, "after writing 1"), *both(fall + 2 * NS, 0, "2 ns after RESET_B falls"),
               *both(edge(1) + READ_AFTER, 0, "after an edge in reset"),
               *both(edge(2) + READ_AFTER, 0, "after a second edge in reset"),
               *both(edge(3) + READ_AFTER, 1, "after the first edge after release"))
    return Check("reset_clocked", "reset while CLK runs", Wave(1), toggling(0, clock),
                 Wave(0, ((2 * NS, 1), (fall, 0), (release, 1))), samples, edge(3) + PERIOD / 2)


def hold_check(phase, value):
    """Write the other value, then the value, stop CLK in the phase and toggle D while Q must hold."""
    clock = (edge(0), edge(0) + PERIOD / 2, edge(1)) + ((edge(1) + PERIOD / 2,) if phase == "low" else ())
    toggles = [HOLD_START + PERIOD / 4 + index * PERIOD for index in range(TOGGLES)]
    d = toggling(1 - value, (edge(1) - SETUP, *toggles))
    samples = [*both(edge(0) + READ_AFTER, 1 - value, f"after writing {1 - value}"),
               *both(edge(1) + READ_AFTER, value, f"after writing {value}")]
    for index, at in enumerate(toggles):
        samples += both(at + PERIOD / 2, value, f"5 ns after D changes to {(1 - value) if index % 2 == 0 else value}")
    return Check(f"hold_{phase}_q{value}", f"hold {value} with CLK stopped {phase}", d, toggling(0, clock),
                 Wave(0, ((2 * NS, 1),)), tuple(samples), HOLD_START + HOLD)


def function_checks():
    return [write_check(), reset_check(), *(hold_check(phase, value) for phase in PHASES for value in STATES)]


# Strikes

@dataclasses.dataclass(frozen=True)
class Case:
    """A stored state and the CLK phase in which the cell is struck."""

    state: int
    phase: str

    @property
    def label(self):
        return f"q{self.state}_clk_{self.phase}"

    @property
    def title(self):
        return f"Q = {self.state}, CLK {self.phase}"

    @property
    def sources(self):
        """Reset, store the state, set D to the other value and stop CLK in the phase."""
        clock = ((STORE, 1),) + (((CLOCK_LOW, 0),) if self.phase == "low" else ())
        return {"D": Wave(self.state, ((OPPOSITE[self.phase], 1 - self.state),)), "CLK": Wave(0, clock),
                "RESET_B": Wave(0, ((RELEASE, 1),))}


def cases():
    return [Case(state, phase) for state in STATES for phase in PHASES]


@dataclasses.dataclass(frozen=True)
class Strike:
    """A double-exponential current on one net: out of it to VSS, or from VDD into it."""

    net: str
    sense: str
    charge: float = CHARGE
    at: float = STRIKE

    def lines(self, index, node, supply="vdd"):
        """The current source and a flat PWL source that marks the pulse's start.

        ngspice sets no breakpoint for an EXP source, so a step of up to MAX_STEP could jump over the start of the
        pulse, and at 200 fC the Newton iteration then fails and the step shrinks to nothing. Every corner of a PWL
        source is a breakpoint, so the step lands on the start.
        """
        # EXP with TD2 equal to TD1 gives Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) from TD1 on
        amplitude = self.charge / (FALL_TAU - RISE_TAU)
        plus, minus = (node, "0") if self.sense == "out" else (supply, node)
        return [f"istrike_{index} {plus} {minus} EXP(0 {amplitude:.9g} {self.at:.12g} {RISE_TAU:.9g} {self.at:.12g} "
                f"{FALL_TAU:.9g})", f"vmark_{index} mark_{index} 0 pwl(0 0 {self.at:.12g} 0)"]


def rail_of(volts, vdd):
    """1 or 0 for a level within BAND of VDD of a rail, None between."""
    if abs(volts - vdd) <= BAND * vdd:
        return 1
    if abs(volts) <= BAND * vdd:
        return 0
    return None


def sense_of(net, volts, vdd):
    """Charge comes out of a high net and goes into a low one."""
    rail = rail_of(volts, vdd)
    if rail is None:
        raise SanityError(f"{net} is {volts:.4g} V just before the strike in the unstruck run, not within "
                          f"{BAND:.0%} of VDD of a rail, so the strike has no sense")
    return "out" if rail == 1 else "in"


@dataclasses.dataclass(frozen=True)
class Judgement:
    """The outcome of a strike and each net read: (net, unstruck volts, struck volts, status)."""

    outcome: str
    nets: tuple

    def moved(self):
        return [entry for entry in self.nets if entry[3] != "kept"]


def judge(reference, found, vdd):
    """Kept, flipped, mixed (at rails, some flipped) or not settled (a net off both rails), net by net."""
    if not reference:
        raise SanityError("no net to judge")
    nets = []
    for net, before in reference.items():
        expected = rail_of(before, vdd)
        if expected is None:
            raise SanityError(f"{net} is {before:.4g} V in the unstruck run, not within {BAND:.0%} of VDD of a rail")
        if net not in found:
            raise SanityError(f"the struck run has no value of {net}")
        after = rail_of(found[net], vdd)
        status = "not settled" if after is None else "kept" if after == expected else "flipped"
        nets.append((net, before, found[net], status))
    statuses = {entry[3] for entry in nets}
    if "not settled" in statuses:
        outcome = "not settled"
    elif statuses == {"kept"}:
        outcome = "kept"
    elif statuses == {"flipped"}:
        outcome = "flipped"
    else:
        outcome = "mixed"
    return Judgement(outcome, tuple(nets))


# Nets from the schematic

@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    schematic: Path
    ports: tuple
    analysis: object


def read_cell(name, schematic=None):
    """The cell's ports and its DICE analysis; the pins must be those of the flip-flop."""
    path = Path(schematic) if schematic else tech.ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        raise SanityError(f"{path}: schematic not found")
    ports = config.read_ports(path, name)
    if sorted(ports) != sorted(NETS):
        raise SanityError(f"{path}: {name} has pins {' '.join(ports)}, expected {' '.join(NETS)}")
    return Cell(name, path, ports, dice.read(path, name))


def driver_nets(analysis):
    """Writer nets that are no storage node: the clock and reset driver outputs."""
    nodes = analysis.storage_nodes()
    return tuple(sorted(net for net in analysis.writers if net not in nodes))


def clocked(analysis, pin="CLK"):
    """Driver nets that the pin drives through a chain of gates."""
    drivers, found, grown = set(driver_nets(analysis)), {pin}, True
    while grown:
        grown = False
        for device in analysis.devices:
            if device.gate in found:
                for net in (set(device.channel) & drivers) - found:
                    found.add(net)
                    grown = True
    return found - {pin}


def driver_a(analysis):
    """Clock nets that reach exactly the x1 node of every latch."""
    first = {(latch.name, latch.nodes[0]) for latch in analysis.latches}
    found = tuple(net for net in driver_nets(analysis) if set(analysis.writers[net]) == first
                  and net in clocked(analysis))
    if not found:
        raise SanityError(f"{analysis.cell}: no clock net reaches exactly the x1 node of every latch")
    return found


def holding(analysis, phase):
    for latch in analysis.latches:
        if latch.name == HOLDING[phase]:
            return latch
    raise SanityError(f"{analysis.cell} has no latch '{HOLDING[phase]}', which holds with CLK {phase}")


def pair_strikes(analysis):
    """(driver net, x3 node of the latch that driver a opens, phase): the latch that holds in the phase."""
    return [(net, holding(analysis, phase).nodes[2], phase) for phase in PHASES for net in driver_a(analysis)]


# Decks

def vector(net):
    pins = {"Q": "q", "Q_N": "q_n", "D": "d", "CLK": "clk", "RESET_B": "reset_b"}
    return f"v({pins[net]})" if net in pins else f"v({INSTANCE}.{net})"


def circuit(cell, corner, sources, strikes=()):
    """The cell with its inputs driven by the waves, Q and Q_N each loaded by LOAD, and the strike sources."""
    lines = [f'.include "{cell.schematic.resolve()}"', f"vvdd vdd 0 {corner.vdd:.9g}"]
    for pin, wave in sources.items():
        lines.append(f"v{NETS[pin]} {NETS[pin]} 0 pwl({wave.points(corner.vdd)})")
    lines += [f"{INSTANCE} {' '.join(NETS[port] for port in cell.ports)} {cell.name}",
              f"cq q 0 {LOAD:.9g}", f"cq_n q_n 0 {LOAD:.9g}"]
    for index, strike in enumerate(strikes):
        lines += strike.lines(index, f"{INSTANCE}.{strike.net}")
    return lines


def transient(label, folder, corner, lines, stop, vectors, step_limit):
    """The project's transient deck, with times written to 15 digits.

    The first step after the strike's breakpoint can be under a femtosecond, which the 9 digits of a plain wrdata
    round to the breakpoint itself.
    """
    run = spice.transient(label, folder, corner, lines, stop, MAX_STEP, vectors, step_limit)
    run.body.insert(run.body.index(".control") + 1, "set numdgt=15")
    return run


def execute(run):
    """Run a deck; one that stops on a too-small time step runs again with FALLBACK in a folder of its own.
    Returns the run and whether it was run again."""
    try:
        return spice.execute(run), False
    except CharError as error:
        if not TIMESTEP.search(str(error)):
            raise
    say(f"{run.label}: the time step became too small; running it again with gear of order 1")
    options = run.body.index(f".option {spice.OPTIONS}")
    run.body[options] = f".option {FALLBACK}"
    run.folder = run.folder / "order1"
    return spice.execute(run), True


def run_all(runs, count):
    """Run the decks side by side, the first failure stopping the rest; returns the labels of the decks run again."""
    again = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(execute, run) for run in runs]
        try:
            for future in concurrent.futures.as_completed(futures):
                run, retried = future.result()
                if retried:
                    again.append(run.label)
                say(f"{run.label} ... ({run.seconds:.1f} s)")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return again


def check_run(cell, corner, check, folder, step_limit):
    return transient(f"{corner.name} {check.name}", folder, corner, circuit(cell, corner, check.sources), check.stop,
                     [vector("CLK"), vector("Q"), vector("Q_N")], step_limit)


def case_run(cell, corner, case, folder, step_limit, strikes=()):
    """One case, unstruck or struck; every storage node and driver net is written out."""
    nets = ["Q", "Q_N", *cell.analysis.storage_nodes(), *driver_nets(cell.analysis)]
    what = " + ".join(strike.net for strike in strikes) or "unstruck"
    return transient(f"{corner.name} {what} {case.label}", folder, corner, circuit(cell, corner, case.sources, strikes),
                     STRIKE + WAIT + TAIL, [vector(net) for net in nets], step_limit)


def read_results(run):
    """A run's waves read again from its folder, naming the deck on any failure."""
    try:
        return spice.read_waves(run.folder / "waves.txt", run.waves["waves.txt"], run.stop)
    except CharError as error:
        raise SanityError(f"{run.deck}: {error}") from None


def volts_at(waves, nets, at):
    return {net: measure.sample(waves["time"], waves[vector(net).lower()], at) for net in nets}


def lowered(waves):
    return {name.lower(): wave for name, wave in waves.items()}


# Judging

@dataclasses.dataclass(frozen=True)
class Level:
    sample: Sample
    volts: float
    passed: bool


def judge_check(check, waves, vdd):
    """Each sample against its rail; a level passes within BAND of VDD."""
    waves, levels = lowered(waves), []
    for sample in check.samples:
        volts = measure.sample(waves["time"], waves[vector(sample.pin).lower()], sample.at)
        levels.append(Level(sample, volts, abs(volts - sample.level * vdd) <= BAND * vdd))
    return levels


def clock_to_q(waves, vdd):
    """CLK to Q at half of VDD for the write check's edges, Q rising at the first and falling at the second."""
    waves, found = lowered(waves), []
    for index, rising in ((0, True), (1, False)):
        found.append(measure.delay(waves["time"], waves[vector("CLK")], waves[vector("Q")], (0.0, vdd), (0.0, vdd),
                                   True, rising, edge(index), edge(index) + READ_AFTER, names=("CLK", "Q")))
    return found


@dataclasses.dataclass(frozen=True)
class Verdict:
    """A function check at one corner: its levels, a line for each problem and the write check's CLK to Q."""

    corner: str
    check: Check
    levels: tuple
    problems: tuple
    delays: tuple = ()

    @property
    def failed(self):
        return bool(self.problems)


def judge_function(corner, check, waves):
    levels = judge_check(check, waves, corner.vdd)
    problems = [f"{level.sample.pin} is {level.volts:.3f} V at {level.sample.at / NS:g} ns ({level.sample.what}), "
                f"expected {level.sample.level}" for level in levels if not level.passed]
    delays = ()
    if check.name == "write":
        try:
            delays = tuple(clock_to_q(waves, corner.vdd))
        except measure.MeasureError as error:
            problems.append(f"CLK to Q not found ({error})")
    return Verdict(corner.name, check, tuple(levels), tuple(problems), delays)


def check_master(waves, analysis, vdd, deck):
    """With CLK low, the master must have followed D to the other value by the strike."""
    master = holding(analysis, "high").nodes
    before = volts_at(waves, master, OPPOSITE["low"])
    judgement = judge(before, volts_at(waves, master, STRIKE), vdd)
    if judgement.outcome != "flipped":
        raise SanityError(f"{deck}: the master has not settled to the other value of D by the strike "
                          f"({judgement.outcome})")


def read_reference(cell, case, run, vdd):
    """The unstruck run: the sense of each net just before the strike, and the held state read after the wait."""
    waves = lowered(read_results(run))
    nets = [*cell.analysis.storage_nodes(), *driver_nets(cell.analysis)]
    senses = {net: sense_of(net, volts, vdd) for net, volts in volts_at(waves, nets, STRIKE).items()}
    if case.phase == "low":
        check_master(waves, cell.analysis, vdd, run.deck)
    latch = holding(cell.analysis, case.phase)
    held = volts_at(waves, ["Q", *latch.nodes], STRIKE + WAIT)
    if rail_of(held["Q"], vdd) != case.state:
        raise SanityError(f"{run.deck}: Q is {held['Q']:.4g} V at {(STRIKE + WAIT) / NS:g} ns without a strike, "
                          f"not {case.state}; the case does not store its state")
    return senses, held


@dataclasses.dataclass(frozen=True)
class Outcome:
    corner: str
    nets: tuple
    senses: tuple
    case: Case
    judgement: Judgement
    must_flip: bool

    @property
    def failed(self):
        return self.judgement.outcome != ("flipped" if self.must_flip else "kept")

    def describe(self):
        struck = " with ".join(f"{net} ({sense})" for net, sense in zip(self.nets, self.senses))
        moved = ", ".join(f"{net} {before:.2f} V to {after:.2f} V ({status})"
                          for net, before, after, status in self.judgement.moved())
        return f"{self.corner} {struck}, {self.case.title}: {self.judgement.outcome}" + (f"; {moved}" if moved else "")


def judge_strike(run, reference, vdd):
    waves = lowered(read_results(run))
    return judge(reference, volts_at(waves, list(reference), STRIKE + WAIT), vdd)


# Run

def sanity(out, cell_name=CELL, corner_names=CORNERS, workers=None):
    """Run the function checks and every strike; return the results and the run's facts."""
    started = time.monotonic()
    count = workers or spice.workers()
    step_limit = config.load_settings().step_limit
    corners = [config.pick_corner(config.load_corners(), name) for name in corner_names]
    cell = read_cell(cell_name)
    analysis = cell.analysis
    singles = [*analysis.storage_nodes(), *driver_nets(analysis)]
    pairs = pair_strikes(analysis)
    say(f"{cell.name}: {len(analysis.storage_nodes())} storage nodes, driver nets {' '.join(driver_nets(analysis))}, "
        f"driver a {' '.join(driver_a(analysis))}")

    # Run the function checks and the unstruck cases
    out = Path(out)
    checks, references = {}, {}
    for corner in corners:
        for check in function_checks():
            checks[corner.name, check.name] = check, check_run(cell, corner, check,
                                                               out / corner.name / "function" / check.name, step_limit)
        for case in cases():
            references[corner.name, case] = case_run(cell, corner, case, out / corner.name / "reference" / case.label,
                                                     step_limit)
    first = [run for _, run in checks.values()] + list(references.values())
    say(f"running {len(first)} function and unstruck decks on {count} workers")
    again = run_all(first, count)

    # Judge the function checks
    functions, failures = [], []
    for corner in corners:
        for check in function_checks():
            _, run = checks[corner.name, check.name]
            verdict = judge_function(corner, check, read_results(run))
            functions.append(verdict)
            for problem in verdict.problems:
                failures.append(f"{corner.name} {check.title}: {problem}")
                say(f"FAIL {failures[-1]}")
            say(f"{corner.name} {check.title}: {'fail' if verdict.failed else 'pass'}"
                + "".join(f", CLK to Q {delay / NS:.3f} ns" for delay in verdict.delays))

    # Read each net's sense from the unstruck cases
    senses, held = {}, {}
    for corner in corners:
        for case in cases():
            senses[corner.name, case], held[corner.name, case] = read_reference(
                cell, case, references[corner.name, case], corner.vdd)

    # Strike each net alone, then driver a with x3
    planned = []
    for corner in corners:
        for case in cases():
            sense = senses[corner.name, case]
            for net in singles:
                folder = out / corner.name / "strike" / f"{net}_{case.label}"
                planned.append((corner, case, (net,), False, case_run(cell, corner, case, folder, step_limit,
                                                                      [Strike(net, sense[net])])))
            for net, node, phase in pairs:
                if phase == case.phase:
                    folder = out / corner.name / "pair" / f"{net}_{node}_{case.label}"
                    strikes = [Strike(net, sense[net]), Strike(node, sense[node])]
                    planned.append((corner, case, (net, node), True,
                                    case_run(cell, corner, case, folder, step_limit, strikes)))
    say(f"running {len(planned)} strike decks of {CHARGE / FC:g} fC on {count} workers")
    again += run_all([entry[-1] for entry in planned], count)

    # Judge each strike
    outcomes = []
    for corner, case, nets, must_flip, run in planned:
        judgement = judge_strike(run, held[corner.name, case], corner.vdd)
        sense = senses[corner.name, case]
        outcome = Outcome(corner.name, nets, tuple(sense[net] for net in nets), case, judgement, must_flip)
        outcomes.append(outcome)
        if outcome.failed:
            failures.append(outcome.describe() + (", expected flipped" if must_flip else ""))
            say(f"FAIL {failures[-1]}")
    flipped = [outcome for outcome in outcomes if outcome.must_flip and not outcome.failed]
    say(f"{sum(not outcome.must_flip for outcome in outcomes)} single strikes, "
        f"{sum(outcome.failed for outcome in outcomes if not outcome.must_flip)} not kept; "
        f"{len(flipped)} of {sum(outcome.must_flip for outcome in outcomes)} pair strikes flipped")
    facts = {"cell": cell, "corners": corners, "out": out, "workers": count,
             "runs": len(first) + len(planned) + len(again),
             "seconds": time.monotonic() - started, "singles": singles, "pairs": pairs, "again": sorted(again)}
    return functions, outcomes, failures, facts


# Report

def ns(value):
    return f"{value / NS:g}"


def check_rows(functions):
    rows = []
    for verdict in functions:
        times = sorted({level.sample.at for level in verdict.levels})
        result = "fail: " + "; ".join(verdict.problems) if verdict.failed else "pass"
        rows.append([verdict.corner, verdict.check.title, ", ".join(ns(at) for at in times), result])
    return rows


def delay_text(functions):
    found = [verdict for verdict in functions if verdict.delays]
    if not found:
        return "CLK to Q was not found."
    return "In the write check CLK to Q, from half of VDD to half of VDD, is " + ", and ".join(
        f"{verdict.delays[0] / NS:.2f} ns with Q rising and {verdict.delays[1] / NS:.2f} ns with Q falling at "
        f"{verdict.corner}" for verdict in found) + "."


def moved_cell(outcome):
    moved = outcome.judgement.moved()
    return ", ".join(f"{net} {after:.2f} V" for net, _, after, _ in moved) if moved else ""


def strike_rows(outcomes, must_flip):
    rows = []
    for outcome in outcomes:
        if outcome.must_flip != must_flip:
            continue
        rows.append([outcome.corner, " with ".join(outcome.nets), str(outcome.case.state), outcome.case.phase,
                     ", ".join(outcome.senses), outcome.judgement.outcome, moved_cell(outcome)])
    return rows


def summary(functions, outcomes):
    missed = sum(verdict.failed for verdict in functions)
    singles = [outcome for outcome in outcomes if not outcome.must_flip]
    pairs = [outcome for outcome in outcomes if outcome.must_flip]
    upsets = sum(outcome.failed for outcome in singles)
    kept = sum(outcome.failed for outcome in pairs)
    return (f"{len(functions) - missed} of {len(functions)} function checks pass. "
            + (f"{upsets} of {len(singles)} single-net strikes do not leave the cell as it was. " if upsets else
               f"No single-net strike of the {len(singles)} changes the stored state. ")
            + (f"{kept} of {len(pairs)} pair strikes do not flip the cell." if kept else
               f"Every pair strike of the {len(pairs)} flips the cell, as it must."))


def write_report(path, functions, outcomes, facts, command, source):
    cell, corners = facts["cell"], facts["corners"]
    schematic = cell.schematic.relative_to(tech.ROOT) if cell.schematic.is_relative_to(tech.ROOT) else cell.schematic
    analysis = cell.analysis
    drivers = driver_nets(analysis)
    lines = [
        f"# Strike sanity run of {cell.name}",
        "",
        f"This page is generated by {GENERATOR} with `{command}` on {source.text}, with {facts['workers']} workers "
        f"and {facts['seconds']:.0f} s of wall time for {facts['runs']} ngspice runs; do not edit it.",
        "",
        summary(functions, outcomes),
        "",
        "You can run it again with `make dice-sanity`. Add `--corner tt` to the command above to run one corner, "
        "and `--cell` to run another DICE flip-flop of cells/.",
        "",
        "## Bench",
        "",
        f"The schematic {schematic} is included as it stands and run at each corner below, with Q and Q_N each "
        f"loaded by a fixed {LOAD / FF:g} fF. Every edge of D, CLK and RESET_B lasts {EDGE / PS:g} ps, each run uses "
        f"one ngspice thread with a transient step of at most {MAX_STEP / PS:g} ps, and each run has its own folder "
        f"under {facts['out']}. A level passes when it lies within {BAND:.0%} of VDD of its rail.",
        "",
        f"ngspice runs with the project's options ({spice.OPTIONS}). With the kit's PSP models a strike now and "
        "then stops a run with a too-small time step a few picoseconds into the pulse. Such a deck runs once more "
        "with gear of order 1 (backward Euler) in a folder order1 beside it, and a run that stops again fails. "
        + (f"The decks that ran again are {', '.join(facts['again'])}." if facts["again"]
           else "No deck ran again."),
        "",
        *table(["Corner", "Models", "VDD (V)", "Temperature (C)"],
               [[corner.name, f"mos_{corner.process}", f"{corner.vdd:g}", f"{corner.temp:g}"] for corner in corners]),
        "",
        "## Function checks",
        "",
        f"CLK runs with a period of {ns(PERIOD)} ns and rises first at {ns(FIRST_EDGE)} ns. D changes "
        f"{ns(SETUP)} ns before a rising edge, and Q and Q_N are read {ns(READ_AFTER)} ns after it. RESET_B is low "
        f"from the operating point to 2 ns. In the reset check it falls again at {ns(edge(0) + 6 * NS)} ns and rises "
        f"at {ns(edge(3) - 3 * NS)} ns, with D at 1 throughout. In the hold checks CLK stops high from "
        f"{ns(edge(1))} ns or low from {ns(HOLD_START)} ns until the end at {ns(HOLD_START + HOLD)} ns, while D "
        f"changes {TOGGLES} times, every {ns(PERIOD)} ns from {ns(HOLD_START + PERIOD / 4)} ns, and Q is read "
        f"{ns(PERIOD / 2)} ns after each change. {delay_text(functions)}",
        "",
        *table(["Corner", "Check", "Read at (ns)", "Result"], check_rows(functions)),
        "",
        "## Strikes",
        "",
        f"Each strike is a current I(t) = Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) with Q = {CHARGE / FC:g} fC, "
        f"tr = {RISE_TAU / PS:g} ps and tf = {FALL_TAU / PS:g} ps, an ngspice EXP source with both delays at the "
        f"strike time. The struck nets are read from the schematic by hardlib.qa.dice: every storage node of "
        f"latches {' and '.join(latch.name for latch in analysis.latches)}, and every net that reaches their write or reset devices ({', '.join(drivers)}).",
        "",
        *table(["Time (ns)", "Event"], [
            ["0", "RESET_B low, CLK low, D at the state to store"],
            [ns(RELEASE), "RESET_B rises"],
            [ns(STORE), "CLK rises and stores the state"],
            [ns(OPPOSITE['high']), "with CLK high, D changes to the other value"],
            [f"{ns(CLOCK_LOW)} and {ns(OPPOSITE['low'])}", "with CLK low, CLK falls, then D changes to the other "
                                                          "value and the master settles to it"],
            [ns(STRIKE), "the strike starts"],
            [ns(STRIKE + WAIT), "Q and the four nodes of the holding latch are read"],
        ]),
        "",
        "The sense of a strike follows the net's level just before it in an unstruck run of the same state and "
        "phase. A high net has charge taken out (out, as an NMOS drain collects it, from the net to VSS), and a "
        "low net has charge put in (in, as a PMOS drain collects it, from VDD into the net). The master holds "
        "while CLK is high and the slave while CLK is low.",
        "",
        f"Q and the four nodes of the holding latch, {WAIT / NS:g} ns after the strike starts, are set against "
        f"the unstruck run. The result is kept when every one is back at its rail, flipped when every one sits at "
        f"the other rail, mixed when they sit at rails but not all flipped, and not settled when one lies off both "
        f"rails. A single-net strike passes only when kept. The last column names each net that is not kept.",
        "",
        *table(["Corner", "Net", "Stored Q", "CLK", "Sense", "Result", "Moved"], strike_rows(outcomes, False)),
        "",
        "## Pair strikes",
        "",
        f"Clock driver a ({', '.join(driver_a(analysis))}) opens the gate on x1 of both latches. Each of its nets is "
        f"struck together with x3 of the holding latch, {CHARGE / FC:g} fC on each net with the sense of each. "
        "A pair passes only when it flips the cell, which shows that the bench sees an upset.",
        "",
        *table(["Corner", "Nets", "Stored Q", "CLK", "Senses", "Result", "Moved"], strike_rows(outcomes, True)),
        "",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def results_record(functions, outcomes, facts, command, source):
    return {"generator": GENERATOR, "command": command, **source.record(), "cell": facts["cell"].name,
            "workers": facts["workers"], "seconds": facts["seconds"], "run_again": facts["again"],
            "functions": [{"corner": verdict.corner, "check": verdict.check.name, "problems": list(verdict.problems),
                           "clock_to_q_ns": [delay / NS for delay in verdict.delays],
                           "levels": [{"at_ns": level.sample.at / NS, "pin": level.sample.pin,
                                       "expected": level.sample.level, "volts": level.volts, "passed": level.passed}
                                      for level in verdict.levels]} for verdict in functions],
            "strikes": [{"corner": outcome.corner, "nets": list(outcome.nets), "senses": list(outcome.senses),
                         "state": outcome.case.state, "clk": outcome.case.phase, "must_flip": outcome.must_flip,
                         "outcome": outcome.judgement.outcome,
                         "read": {net: {"unstruck_v": before, "struck_v": after, "status": status}
                                  for net, before, after, status in outcome.judgement.nets}}
                        for outcome in outcomes]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hardlib.study.dice_sanity",
                                     description="Check the function of a DICE flip-flop's schematic and strike it")
    parser.add_argument("--cell", default=CELL, help=f"the cell, read from cells/CELL.spice (default {CELL})")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="a corner to run; give it again for more (default: tt and ss)")
    parser.add_argument("--out", default=str(OUT), help="folder of the runs and results.json")
    parser.add_argument("--report", default=str(REPORT), help="the page to write")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: nproc)")
    given = sys.argv[1:] if argv is None else argv
    arguments = parser.parse_args(given)
    command = shlex.join(["python", "-m", "hardlib.study.dice_sanity", *given])
    corners = tuple(name for name in CORNERS if name in (arguments.corner or CORNERS))
    try:
        source = read_source(tech.ROOT)
        functions, outcomes, failures, facts = sanity(arguments.out, arguments.cell, corners, arguments.workers)
        results = Path(arguments.out) / "results.json"
        phases.write(results, results_record(functions, outcomes, facts, command, source))
        say(f"results -> {results}")
        write_report(arguments.report, functions, outcomes, facts, command, source)
    except (tech.TechError, OSError) as error:
        print(f"{PREFIX}: error: {error}", file=sys.stderr, flush=True)
        return 1
    say(f"report -> {arguments.report} ({facts['seconds']:.0f} s)")
    for failure in failures:
        say(f"failed: {failure}")
    say(f"{len(failures)} failures" if failures else "every check passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
