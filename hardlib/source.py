"""Commit of the tree a run used."""

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

from hardlib import tech

# Output of git rev-parse and of one git status entry, two status letters, a space and a path
COMMIT = re.compile(r"[0-9a-f]{4,64}")
ENTRY = re.compile(r"[ MTADRCU?!]{2} .+", re.S)


class SourceError(tech.TechError):
    """A git command that failed inside a git checkout."""


@dataclasses.dataclass(frozen=True)
class Source:
    """The short commit of a tree, and the paths that differ from it.

    The commit is empty when the tree is not a git checkout or git is not installed. The paths are those the
    comparison was limited to, and none for the whole tree.
    """

    commit: str = ""
    changed: tuple = ()
    paths: tuple = ()
    checkout: bool = True

    @property
    def text(self):
        """The source as a report names it, such as commit abc1234 or a tree that is not a git checkout."""
        if not self.checkout:
            return "a tree that is not a git checkout"
        if not self.commit:
            return "a git checkout whose commit is unknown because git is not installed"
        if not self.changed:
            return f"commit {self.commit}"
        if not self.paths:
            return f"commit {self.commit} with uncommitted changes"
        return f"commit {self.commit} with changes in {', '.join(self.changed)}"

    def record(self):
        """The fields of a results file."""
        return {"commit": self.commit or None, "changed": list(self.changed), "source": self.text}


def git(program, root, arguments):
    done = subprocess.run([program, *arguments], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        message = done.stderr.strip() or f"exit {done.returncode}"
        raise SourceError(f"{root}: git {' '.join(arguments)} failed: {message}")
    return done.stdout


def read_source(root, paths=()):
    """The commit of the tree at root, and which of paths (or of the whole tree) differ from it.

    Untracked files count as changes, ignored ones do not. Outside a git checkout, or where git is not
    installed, the source has no commit and no error is raised. A git command that fails inside a checkout
    raises SourceError with git's message.
    """
    root, paths = Path(root), tuple(str(path) for path in paths)

    # Look for the checkout itself
    # Only a .git at root counts, so a tree unpacked inside some other checkout is not named by its commit.
    if not (root / ".git").exists():
        return Source(paths=paths, checkout=False)
    program = shutil.which("git")
    if program is None:
        return Source(paths=paths)

    # Read the commit and the changed paths
    # Status takes no optional lock, so it neither waits for nor blocks a git command running beside it.
    commit = git(program, root, ["rev-parse", "--short", "HEAD"]).strip()
    if not COMMIT.fullmatch(commit):
        raise SourceError(f"{root}: git rev-parse gave no short commit: {commit[:80]!r}")
    status = git(program, root, ["--no-optional-locks", "status", "--porcelain", "-z", "--", *paths])
    if status and not status.endswith("\0"):
        raise SourceError(f"{root}: git status gave output that does not end in NUL: {status[-80:]!r}")
    changed, entries = set(), iter(status.split("\0")[:-1])
    for entry in entries:
        if not ENTRY.fullmatch(entry):
            raise SourceError(f"{root}: git status gave an entry it cannot read: {entry!r}")
        changed.add(entry[3:])

        # Count the old path of a rename or copy as well
        if entry[0] in "RC":
            old = next(entries, "")
            if not old:
                raise SourceError(f"{root}: git status gave no old path for {entry!r}")
            changed.add(old)
    return Source(commit, tuple(sorted(changed)), paths)
