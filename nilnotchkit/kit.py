"""Process kit access"""

import os
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(Exception):
    pass


def kit_root(name=KIT):
    # refuse any other kit before looking at the disk
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: nilnotchkit is drawn for {KIT} only")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set, so the kit {KIT} can't be found")

    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"the kit folder {root} is missing (PDK_ROOT={pdk_root})")
    return root


def klayout_dir(name=KIT):
    path = kit_root(name) / "libs.tech" / "klayout"
    if not (path / "python" / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"the kit's KLayout PCell library is missing under {path}")
    return path


def model_dir(name=KIT):
    path = kit_root(name) / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise KitError(f"the kit's ngspice models are missing under {path}")
    return path


_library = None


def load_pcells(name=KIT):
    """Return the SG13_dev PCell library, registered with klayout.db."""
    global _library
    if _library is not None:
        return _library

    base = klayout_dir(name)
    try:
        import klayout.db as db
    except ImportError as error:
        raise KitError(f"KLayout's Python module is missing: {error}") from error

    # the PCell code imports pya and the cni API from the kit's own folders
    for folder in (base / "python", base / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    os.environ.setdefault("PYTHONPYCACHEPREFIX", os.path.join(os.environ.get("TMPDIR", "/tmp"), "nilnotchkit-pycache"))

    # register the library in a temp folder of its own, because the kit's loader writes
    # each preprocessed PCell module to the temp folder as NAME_pre.py and deletes it
    # after the import, so builds running side by side delete each other's modules
    with tempfile.TemporaryDirectory(prefix="nilnotchkit-pcells-") as folder:
        shared, tempfile.tempdir = tempfile.tempdir, folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers the library)
        finally:
            tempfile.tempdir = shared

    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"the PCell library {PCELL_LIBRARY} did not register from {base}")
    _library = library
    return library
