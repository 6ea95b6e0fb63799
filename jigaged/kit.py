import os
import shutil
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"
VDD = 1.8


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"{path}: no such kit folder")
    return path


def _file(path):
    if not path.is_file():
        raise KitError(f"{path}: no such kit file")
    return path


def model_library():
    return _file(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice")


def tt_liberty():
    return _file(pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__tt_025C_1v80.lib")


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise KitError(f"{name}: no such tool on PATH")
    return path
