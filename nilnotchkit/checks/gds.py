"""Reading a cell's GDS for the project's own checks"""

from pathlib import Path

import klayout.db as db


def read(path, error=ValueError):
    """The layout and its one top cell; error is raised for a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path} is not a readable GDS: {failure}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]
