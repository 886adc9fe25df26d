"""Reading a cell's GDS for the project's own KLayout checks, and the wording their lines share."""

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    """A missing or garbled input: the check exits 2 on it."""


def read_layout(path, name):
    """The layout of a GDS file and its cell `name`; InputError where either can't be had."""
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise InputError(f"cannot read GDS {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise InputError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}")
    if not layout.has_cell(name):
        raise InputError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


def plural(count, word):
    if count == 1:
        return f"{count} {word}"
    return f"{count} {word[:-1]}ies" if word.endswith("y") else f"{count} {word}s"
