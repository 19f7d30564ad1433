"""ngspice decks, the run pool and result files."""

import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from hardlib.char import CharError

KIT = "ihp-sg13g2"
# Gear with a tight charge tolerance keeps femtofarad edges exact even with long steps between them.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
STOPPED = re.compile(r"condition met: stop|pause requested", re.I)
FAILED = re.compile(
    r"\berror\b|simulation interrupted|timestep too small|could not find|unable to open|cannot open|no such (file|command)|"
    r"is not a valid|undefined parameter|unknown (subckt|model|parameter)|singular matrix|\bfatal\b|"
    r"aborted|stepping failed|too (few|many) parameters", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"\s*(\S+)\s*=\s*({NUMBER})\s*")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise CharError(f"PDK_ROOT ({root or 'unset'}) holds no {KIT} kit")
    return Path(root)


def model_lines(corner):
    folder = pdk_root() / KIT / "libs.tech/ngspice/models"
    lines = [f".lib {folder}/cornerMOShv.lib mos_{corner.process}",
             f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
             f".lib {folder}/cornerRES.lib res_{corner.res}",
             f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.params]
    return lines


def spiceinit():
    """Start-up lines that load the kit's OSDI device models before any netlist is read."""
    models = sorted((pdk_root() / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise CharError(f"{pdk_root() / KIT}/libs.tech/ngspice/osdi holds no .osdi models")
    return "\n".join(["set num_threads=1", *(f"osdi '{path}'" for path in models)]) + "\n"


@dataclasses.dataclass
class Run:
    """One deck in a folder of its own, and the result files it must leave."""

    label: str
    folder: Path
    body: list
    waves: dict = dataclasses.field(default_factory=dict)
    prints: dict = dataclasses.field(default_factory=dict)
    stop: float = 0.0
    seconds: float = 0.0
    results: dict = dataclasses.field(default_factory=dict)
    plan: object = None
    probes: tuple = ()
    states: tuple = ()

    @property
    def deck(self):
        return self.folder / "deck.sp"

    @property
    def log(self):
        return self.folder / "run.log"


def transient(label, folder, corner, circuit, stop, max_step, waves, step_limit, models=None):
    """A transient run that writes the named vectors to waves.txt. models replaces the corner's model lines,
    as a signoff bench includes signoff's own header."""
    vectors = " ".join(waves)
    models = model_lines(corner) if models is None else models
    body = [f"* {label}", *models, *circuit, f".option {OPTIONS}", ".control",
            "set wr_singlescale", "set wr_vecnames", f"stop after {step_limit}",
            f"tran {max_step / 10:.6g} {stop:.9g} 0 {max_step:.6g}",
            f"wrdata waves.txt {vectors}", "quit", ".endc", ".end"]
    return Run(label, Path(folder), body, waves={"waves.txt": ["time", *waves]}, stop=stop)


def operating_point(label, folder, corner, circuit, prints, models=None):
    """A DC operating point that prints the named vectors to values.txt."""
    models = model_lines(corner) if models is None else models
    body = [f"* {label}", *models, *circuit, ".control", "set numdgt=10", "op",
            f"print {' '.join(prints)} > values.txt", "quit", ".endc", ".end"]
    return Run(label, Path(folder), body, prints={"values.txt": list(prints)})


def check_log(text, deck):
    """Fail on a line of the log that voids the run."""
    for line in text.splitlines():
        if STOPPED.search(line):
            raise CharError(f"{deck}: stopped at the step limit ({line.strip()})")
    for line in text.splitlines():
        if FAILED.search(line):
            raise CharError(f"{deck}: ngspice reports '{line.strip()[:160]}'")


def read_waves(path, names, stop=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: result file not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharError(f"{path}: empty result file")
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise CharError(f"{path}: header names {' '.join(header)}, expected {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise CharError(f"{path}: line {number} holds {len(words)} values, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CharError(f"{path}: line {number} is garbled: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise CharError(f"{path}: fewer than two time points")
    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise CharError(f"{path}: a value is not finite")
    if (np.diff(data[0]) <= 0).any():
        at = int(np.flatnonzero(np.diff(data[0]) <= 0)[0]) + 3
        raise CharError(f"{path}: time does not rise at line {at}")
    if stop is not None and data[0][-1] < stop * (1 - 1e-6):
        raise CharError(f"{path}: the run ended at {data[0][-1]:.6g} s, short of {stop:.6g} s")
    return dict(zip(names, data))


def read_prints(path, names):
    """Values of 'name = number' lines, one for each name and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: result file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CharError(f"{path}: empty result file")
    found, wanted = {}, {name.lower(): name for name in names}
    for number, line in enumerate(lines, 1):
        match = PRINTED.fullmatch(line)
        if not match or match[1].lower() not in wanted:
            raise CharError(f"{path}: line {number} is not one of the expected values: {line.strip()[:80]}")
        name = wanted[match[1].lower()]
        if name in found:
            raise CharError(f"{path}: {name} is printed twice")
        found[name] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise CharError(f"{path}: no value for {', '.join(missing)}")
    return found


def execute(run):
    """Run one deck in its folder and read its results; any failure raises, naming the deck."""
    run.folder.mkdir(parents=True, exist_ok=True)
    for old in [*run.waves, *run.prints]:
        (run.folder / old).unlink(missing_ok=True)
    run.deck.write_text("\n".join(run.body) + "\n")
    (run.folder / ".spiceinit").write_text(spiceinit())
    program = shutil.which("ngspice")
    if program is None:
        raise CharError(f"{run.deck}: ngspice is not on PATH")
    start = time.monotonic()
    with run.log.open("w") as log:
        done = subprocess.run([program, "-b", run.deck.name], cwd=run.folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    run.seconds = time.monotonic() - start
    text = run.log.read_text(errors="replace")
    check_log(text, run.deck)
    if done.returncode != 0:
        raise CharError(f"{run.deck}: ngspice exited with code {done.returncode}; see {run.log}")
    try:
        for name, vectors in run.waves.items():
            run.results |= read_waves(run.folder / name, vectors, run.stop)
        for name, vectors in run.prints.items():
            run.results |= read_prints(run.folder / name, vectors)
    except CharError as error:
        raise CharError(f"{run.deck}: {error}") from None
    return run


def workers():
    return len(os.sched_getaffinity(0))


_PRINT_LOCK = threading.Lock()


def say(text, prefix="char"):
    with _PRINT_LOCK:
        print(f"{prefix}: {text}", flush=True)


def run_all(runs, count=None, prefix="char"):
    """Run the decks, one ngspice process per worker. The first failure stops the build."""
    runs = list(runs)
    if not runs:
        return runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = {pool.submit(execute, run): run for run in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                run = future.result()
                say(f"{run.label} ... ({run.seconds:.1f} s)", prefix)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return runs
