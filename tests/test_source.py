"""Tests of the commit that names a run's tree."""

import shutil
import subprocess
import sys

import pytest

from hardlib import tech
from hardlib.source import Source, SourceError, read_source

PATHS = ("tech", "hardlib/study.py")


@pytest.fixture
def git_env(tmp_path, monkeypatch):
    """Git with an empty HOME, no user or system configuration and a fixed author."""
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("GIT_CONFIG_GLOBAL", str(home / "gitconfig"))
    monkeypatch.setenv("GIT_CONFIG_NOSYSTEM", "1")
    for role in ("AUTHOR", "COMMITTER"):
        monkeypatch.setenv(f"GIT_{role}_NAME", "Test Runner")
        monkeypatch.setenv(f"GIT_{role}_EMAIL", "runner@example.invalid")

    # Drop a hook's repository settings
    for name in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE"):
        monkeypatch.delenv(name, raising=False)


def git(root, *arguments):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def write_tree(root):
    for name, text in (("tech/rules.toml", "width = 1\n"), ("tech/layers.toml", "metal = 8\n"),
                       ("hardlib/study.py", "STEPS = 3\n"), ("notes.txt", "first\n")):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)


@pytest.fixture
def checkout(tmp_path, git_env):
    """A git checkout of one commit; returns its folder and short commit."""
    root = tmp_path / "tree"
    root.mkdir()
    write_tree(root)
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "First")
    return root, git(root, "rev-parse", "--short", "HEAD")


def test_clean_checkout(checkout):
    root, commit = checkout
    print(f"checking a clean checkout reads as commit {commit}, for listed paths and the whole tree")
    for paths in (PATHS, ()):
        source = read_source(root, paths)
        assert source == Source(commit, (), PATHS if paths else ())
        assert source.text == f"commit {commit}"
        assert source.record() == {"commit": commit, "changed": [], "source": f"commit {commit}"}


def test_change_in_a_listed_path(checkout):
    root, commit = checkout
    print("checking an edited and an untracked file under a listed path are named")
    (root / "tech/rules.toml").write_text("width = 2\n")
    (root / "tech/new.toml").write_text("space = 1\n")
    source = read_source(root, PATHS)
    assert source.changed == ("tech/new.toml", "tech/rules.toml")
    assert source.text == f"commit {commit} with changes in tech/new.toml, tech/rules.toml"

    print("checking the whole tree reads as commit with uncommitted changes")
    whole = read_source(root)
    assert whole.changed == ("tech/new.toml", "tech/rules.toml")
    assert whole.text == f"commit {commit} with uncommitted changes"


def test_change_outside_the_listed_paths(checkout):
    root, commit = checkout
    print("checking a change outside the listed paths leaves them clean but not the whole tree")
    (root / "notes.txt").write_text("second\n")
    assert read_source(root, PATHS).text == f"commit {commit}"
    assert read_source(root).changed == ("notes.txt",)
    assert read_source(root).text == f"commit {commit} with uncommitted changes"


def test_rename_names_both_paths(checkout):
    root, commit = checkout
    print("checking a staged rename names the old and the new path")
    git(root, "mv", "tech/layers.toml", "tech/stack.toml")
    source = read_source(root, PATHS)
    assert source.changed == ("tech/layers.toml", "tech/stack.toml")
    assert source.text == f"commit {commit} with changes in tech/layers.toml, tech/stack.toml"


def test_ignored_file_is_no_change(checkout):
    root, commit = checkout
    print("checking an ignored file under a listed path is no change")
    (root / "tech/.gitignore").write_text("*.log\n")
    git(root, "add", "tech/.gitignore")
    git(root, "commit", "-q", "-m", "Ignore logs")
    (root / "tech/run.log").write_text("done\n")
    assert read_source(root, PATHS).text == f"commit {git(root, 'rev-parse', '--short', 'HEAD')}"


def test_folder_that_is_not_a_checkout(tmp_path, git_env):
    print("checking a folder without .git reads as no checkout and raises nothing")
    root = tmp_path / "tree"
    root.mkdir()
    write_tree(root)
    source = read_source(root, PATHS)
    assert source == Source(paths=PATHS, checkout=False)
    assert source.text == "a tree that is not a git checkout"
    assert source.record() == {"commit": None, "changed": [], "source": "a tree that is not a git checkout"}


def test_folder_inside_another_checkout(checkout):
    root, _ = checkout
    print("checking a folder inside another checkout is not named by that checkout's commit")
    assert read_source(root / "tech").text == "a tree that is not a git checkout"


def test_git_missing(checkout, tmp_path, monkeypatch):
    root, _ = checkout
    print("checking a checkout reads as of unknown commit when git is not on PATH")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    source = read_source(root, PATHS)
    assert source == Source(paths=PATHS)
    assert source.text == "a git checkout whose commit is unknown because git is not installed"

    print("checking a folder without .git still reads as no checkout without git")
    plain = tmp_path / "plain"
    plain.mkdir()
    assert read_source(plain).text == "a tree that is not a git checkout"


def test_checkout_without_a_commit_fails(tmp_path, git_env):
    print("checking a checkout with no commit yet raises git's message")
    root = tmp_path / "tree"
    root.mkdir()
    git(root, "init", "-q")
    with pytest.raises(SourceError, match=r"git rev-parse --short HEAD failed: fatal: "):
        read_source(root, PATHS)


def test_broken_git_folder_fails(tmp_path, git_env):
    print("checking a .git file that names no repository raises git's message")
    root = tmp_path / "tree"
    root.mkdir()
    (root / ".git").write_text("garbled\n")
    with pytest.raises(SourceError, match=r"failed: .*gitfile"):
        read_source(root)


def test_report_written_outside_a_checkout(tmp_path):
    print("copying the sources the area estimate reads to a folder without .git")
    tree = tmp_path / "tree"
    for name in ("hardlib", "tech", "cells"):
        shutil.copytree(tech.ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    assert not (tree / ".git").exists()

    print("running the area estimate there with a report")
    report = tree / "area.md"
    done = subprocess.run([sys.executable, "-m", "hardlib.study.dice_area", "--cell", "mvh_dfrbp_dice_x1",
                           "--report", str(report)], cwd=tree, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert (f"`python -m hardlib.study.dice_area --cell mvh_dfrbp_dice_x1 --report {report}` on a tree that is "
            "not a git checkout; do not edit it." in report.read_text())


@pytest.fixture
def fake_git(checkout, tmp_path, monkeypatch):
    """A git on PATH that prints FAKE_HEAD for rev-parse and FAKE_STATUS, with \\0 for NUL, for status."""
    root, _ = checkout
    folder = tmp_path / "fake"
    folder.mkdir()
    script = folder / "git"
    script.write_text(f"#!{sys.executable}\n"
                      "import os, sys\n"
                      "if 'rev-parse' in sys.argv:\n"
                      "    print(os.environ['FAKE_HEAD'])\n"
                      "else:\n"
                      "    sys.stdout.write(os.environ['FAKE_STATUS'].replace('\\\\0', '\\0'))\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))

    def run(head, status):
        monkeypatch.setenv("FAKE_HEAD", head)
        monkeypatch.setenv("FAKE_STATUS", status)
        return read_source(root, PATHS)
    return run


def test_status_entries_are_sorted(fake_git):
    print("checking entries given out of order come back sorted, in both orders")
    for status in (r" M tech/b.toml\0?? tech/a.toml\0", r"?? tech/a.toml\0 M tech/b.toml\0"):
        assert fake_git("abc1234", status).changed == ("tech/a.toml", "tech/b.toml")


@pytest.mark.parametrize("head, status, message", [
    ("", "", "gave no short commit"),
    ("fatal", "", "gave no short commit"),
    ("abc1234", r" M tech/a.toml", "does not end in NUL"),
    ("abc1234", r"garbled\0", "entry it cannot read"),
    ("abc1234", r"M\0", "entry it cannot read"),
    ("abc1234", r"R  tech/new.toml\0", "no old path"),
])
def test_garbled_git_output_fails(fake_git, head, status, message):
    print(f"checking rev-parse {head!r} and status {status!r} fail with: {message}")
    with pytest.raises(SourceError, match=message):
        fake_git(head, status)
