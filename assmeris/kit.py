import os
from pathlib import Path

KITS = {"sky130": "sky130A"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise RuntimeError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_path(kit="sky130"):
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}; this project is drawn for {', '.join(KITS)}")
    path = pdk_root() / KITS[kit]
    if not path.is_dir():
        raise RuntimeError(f"kit {KITS[kit]} is not installed under {path.parent}")
    return path
