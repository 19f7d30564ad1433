"""Rows of signoff/pending that a block check reads."""

from pathlib import Path


def read_rows(path, prefix, what, item, error):
    """{item: reason} of the rows whose key is PREFIX:ITEM; error on a missing list, a row without item
    or reason, and an item with two rows. what and item name the check and its items in the messages."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: pending list not found")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if not words or not words[0].startswith(prefix + ":"):
            continue
        name = words[0][len(prefix) + 1:]
        if not name or len(words) < 2:
            raise error(f"{path}: {what} row '{line.strip()}' needs a {item} and a reason")
        if name in rows:
            raise error(f"{path}: {what} {item} {name} has two rows")
        rows[name] = words[1].strip()
    return rows
