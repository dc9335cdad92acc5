"""AURIC: sizing and sign-off of the sub-ADC comparators of a 1.5-bit-per-stage pipeline."""

from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
MARKER = Path("designs") / "comparator" / "sizing.toml"


def find_root(start=None):
    """The checkout that holds the start folder, else the one the package lies in, else the start folder."""
    here = Path(start or Path.cwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / MARKER).is_file():
            return folder
    if (PACKAGE.parent / MARKER).is_file():
        return PACKAGE.parent
    return here


ROOT = find_root()
