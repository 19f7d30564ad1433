"""Tests of the Makefile's checks of CELL, CORNER and BENCH."""

import os
import subprocess

import pytest

from hardlib import tech

# Print the lists and the chosen names without running any rule of the Makefile
SHOW = """show:
\t@echo 'CELLS=$(CELLS)'
\t@echo 'CORNERS=$(CORNERS)'
\t@echo 'BENCHES=$(BENCHES)'
\t@echo 'CELL=$(CELL)'
\t@echo 'CORNER=$(CORNER)'
\t@echo 'BENCH=$(BENCH)'
"""

# Settings of an enclosing make or of the shell would change what the Makefile sees
INHERITED = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CELL", "CORNER", "BENCH")


def make(*arguments):
    environment = {key: value for key, value in os.environ.items() if key not in INHERITED}
    command = ["make", "--no-print-directory", "-C", str(tech.ROOT), *arguments]
    print(f"running {' '.join(command)}")
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=60)


def show(tmp_path, *settings):
    extra = tmp_path / "show.mk"
    extra.write_text(SHOW)
    result = make("-f", "Makefile", "-f", str(extra), "show", *settings)
    assert result.returncode == 0, result.stderr
    return dict(line.split("=", 1) for line in result.stdout.splitlines())


@pytest.fixture(scope="module")
def lists(tmp_path_factory):
    found = show(tmp_path_factory.mktemp("make"))
    return {key: found[key] for key in ("CELLS", "CORNERS", "BENCHES")}


def test_unset_means_every_name(tmp_path, lists):
    found = show(tmp_path)
    print(f"checking that unset names mean every name: {found}")
    assert "mvh_inv_x1" in lists["CELLS"].split() and lists["CORNERS"].split() == ["tt", "ss"]
    assert (found["CELL"], found["CORNER"], found["BENCH"]) == (lists["CELLS"], lists["CORNERS"], lists["BENCHES"])


def test_known_names_accepted(tmp_path):
    found = show(tmp_path, "CELL=mvh_lsefls_x1", "CORNER=ss", "BENCH=static")
    print(f"checking that known names pass: {found}")
    assert (found["CELL"], found["CORNER"], found["BENCH"]) == ("mvh_lsefls_x1", "ss", "static")


@pytest.mark.parametrize("arguments, message", [
    (["char", "CELL=nosuchcell", "CORNER=tt"], "CELL=nosuchcell names nosuchcell, which the library does not have. "
                                               "The cells are {CELLS}."),
    (["char", "CELL=mvh_inv_x1", "CORNER=ff"], "CORNER=ff names ff, which the library does not have. "
                                               "The corners are {CORNERS}."),
    (["benches", "BENCH=nosuch"], "BENCH=nosuch names nosuch, which the library does not have. "
                                  "The benches are {BENCHES}."),
    (["gds", "CELL=mvh_inv_x1 mvh_inv_x9"], "CELL=mvh_inv_x1 mvh_inv_x9 names mvh_inv_x9, which the library does "
                                            "not have. The cells are {CELLS}."),
    (["gds", "CELL="], "CELL is empty. The cells are {CELLS}."),
    (["char", "CELL=mvh_inv_x1", "CORNER="], "CORNER is empty. The corners are {CORNERS}."),
], ids=["cell", "corner", "bench", "one-cell-of-two", "empty-cell", "empty-corner"])
def test_unknown_name_refused(lists, arguments, message):
    expected = message.format(**lists)
    print(f"checking that make -n {' '.join(arguments)} stops before any rule with: {expected}")
    result = make("-n", *arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"*** {expected}  Stop." in result.stderr, result.stderr
