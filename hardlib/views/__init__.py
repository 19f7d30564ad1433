"""Library views."""
