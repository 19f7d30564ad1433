"""Characteriser."""

from hardlib import tech


class CharError(tech.TechError):
    """A characterisation input, run or result that cannot give a true figure."""
