"""Draws the Dewal core, dewal_core, into build/gds/dewal_core.gds."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402

# RF CELL PLAN
# (cells, fingers) of each RF device. LVS merges parallel devices, so tests/test_rf_plan.py holds
# this plan to the schematic.
RF_PLAN = {
    "M1": (10, 10),
    "M2": (3, 10),
    "M3": (3, 10),
    "Msw1": (1, 4),
    "Msw2": (1, 8),
}
