import re
import sys

from conftest import ROOT
from dewal.simulate import LEAF_CELLS

sys.path.insert(0, str(ROOT / "layout"))
import dewal_core  # noqa: E402
import devices  # noqa: E402

# Schematic instances of each planned device: every rfmode line whose name starts so.
FILES = {"M1": "dewal_input", "M2": "dewal_input", "M3": "dewal_buffer", "Msw1": "dewal_range", "Msw2": "dewal_range",
         "Mres": "dewal_band", "Mp": "dewal_band", "Ml": "dewal_band"}


def schematic_plan():
    plan = {}
    for device, block in FILES.items():
        found = {name: values for name, values in devices.schematic(ROOT / "ip" / f"{block}.spice").items()
                 if re.fullmatch(rf"X{device}(_\d+)?", name) and values.get("rfmode") == 1}
        fingers = {int(values.get("ng", 1)) for values in found.values()}
        assert len(fingers) == 1, f"{device} cells differ in fingers: {sorted(fingers)}"
        plan[device] = (len(found), fingers.pop())
    return plan


def test_layout_plan_matches_schematic():
    # LVS merges parallel devices, so only this comparison sees a different split of cells.
    assert dewal_core.RF_PLAN == schematic_plan()


def test_every_rfmode_device_is_planned():
    planned = set(FILES)
    for block in LEAF_CELLS:
        for name, values in devices.schematic(ROOT / "ip" / f"{block}.spice").items():
            if values.get("rfmode") == 1:
                assert re.sub(r"_\d+$", "", name)[1:] in planned, f"{block}: {name} is an RF device missing from the plan"
