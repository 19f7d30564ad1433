"""Specification benches and measurements."""

from hardlib import tech


class QaError(tech.TechError):
    """A bench input, run or result that cannot give a true figure."""
