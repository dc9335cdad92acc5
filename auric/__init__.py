"""AURIC: sizing and sign-off of the sub-ADC comparators of a 1.5-bit-per-stage pipeline."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
