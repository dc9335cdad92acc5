"""Process kit and simulator set-up."""

import os
from pathlib import Path

KIT = "sky130A"

# the start-up lines that signoff gives ngspice on sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class KitError(RuntimeError):
    pass


def root():
    """PDK_ROOT, which must hold the kit."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError(f"pdk: PDK_ROOT is not set; point it at the folder that holds {KIT}")
    path = Path(value)
    if not (path / KIT).is_dir():
        raise KitError(f"pdk: PDK_ROOT={value} holds no {KIT}")
    return path


def kit_path(*parts):
    """A file of the kit, which must exist."""
    path = root().joinpath(KIT, *parts)
    if not path.is_file():
        raise KitError(f"pdk: no file {path}")
    return path


def models():
    return kit_path("libs.tech", "combined", "sky130.lib.spice")


def magicrc():
    return kit_path("libs.tech", "magic", f"{KIT}.magicrc")


def write_spiceinit(folder):
    """Give a run folder the same ngspice start-up settings as the sign-off."""
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(SPICEINIT) + "\n")
    return path
