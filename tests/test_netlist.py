# ==============================================================================
# test_netlist.py  -  devices found by their nets, schematic and extracted
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from netlist import flatten, owner, select  # noqa: E402
from wrdata import DataError  # noqa: E402

# a servo-like leaf with a pseudoresistor-like sub-instance, as a schematic
SCHEMATIC = """* schematic
xservo vdd 0 g_p g_n servo
.subckt servo vdd vss drive_p drive_n
xsink drive_p bias vss vss sg13_lv_nmos w=0.6u l=120u
xsource drive_n bias vdd vdd sg13_lv_pmos w=0.3u l=60u
xbias bias bias vss vss sg13_lv_nmos w=1u l=1u
xr drive_p drive_n pair
.ends
.subckt pair a b
xpa mid a a a sg13_lv_pmos w=0.15u l=20u
xpb mid b b b sg13_lv_pmos w=0.15u l=20u
.ends
"""

# the same leaf as an extraction gives it: flat, renumbered, sub-instance nets as xr_mid
EXTRACTED = """* extracted
xservo vdd 0 g_p g_n servo
.subckt servo vdd vss drive_p drive_n
X0 xr_mid drive_n drive_n drive_n sg13_lv_pmos w=0.15u l=20u
X1 drive_n bias vdd vdd sg13_lv_pmos w=0.3u
+ l=60u
X2 bias bias vss vss sg13_lv_nmos w=1u l=1u
X3 drive_p bias vss vss sg13_lv_nmos w=0.6u l=120u
X4 xr_mid drive_p drive_p drive_p sg13_lv_pmos w=0.15u l=20u
C0 drive_p vss 1.2f
.ends
"""


def deck(tmp_path, text, name="deck.sp"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def paths(devices):
    return sorted(device.path for device in devices)


def test_same_rule_takes_the_same_devices_in_both_views(tmp_path):
    schematic = flatten(deck(tmp_path, SCHEMATIC))
    extracted = flatten(deck(tmp_path, EXTRACTED, "extracted.sp"))
    assert paths(select(schematic, "xservo:^drive_[pn]$")) == ["xservo.xr.xpa", "xservo.xr.xpb",
                                                              "xservo.xsink", "xservo.xsource"]
    assert len(select(extracted, "xservo:^drive_[pn]$")) == 5
    assert paths(select(schematic, "xservo:^xr_")) == ["xservo.xr.xpa", "xservo.xr.xpb"]
    assert paths(select(extracted, "xservo:^xr_")) == ["xservo.x0", "xservo.x4"]
    assert len(select(schematic, "xservo:")) == 5 and len(select(extracted, "xservo:")) == 6


def test_nets_named_at_each_level(tmp_path):
    devices = {device.path: device for device in flatten(deck(tmp_path, SCHEMATIC))}
    pair = devices["xservo.xr.xpa"]
    assert pair.nets_in("xservo.xr") == ("mid", "a", "a", "a")
    assert pair.nets_in("xservo") == ("xr_mid", "drive_p", "drive_p", "drive_p")
    assert pair.nets_in("") == ("xservo_xr_mid", "g_p", "g_p", "g_p")


def test_simulator_names_find_their_device(tmp_path):
    devices = flatten(deck(tmp_path, SCHEMATIC))
    index = {device.path: device for device in devices}
    assert owner(index, "n.xservo.xr.xpa.nsg13_lv_pmos").path == "xservo.xr.xpa"
    assert owner(index, "n.xservo.xsink.nsg13_lv_nmos").path == "xservo.xsink"
    assert owner(index, "r.xelsewhere.r1") is None


def test_includes_are_followed(tmp_path):
    cells = SCHEMATIC.split("\n", 2)[2]
    deck(tmp_path, "* cells\n" + cells, "cells.spice")
    devices = flatten(deck(tmp_path, "* top\nxservo vdd 0 g_p g_n servo\n.include cells.spice\n"))
    assert len(devices) == 5


@pytest.mark.parametrize("damage", ["missing", "unterminated", "ports", "empty", "rule"])
def test_bad_decks_and_rules_fail(tmp_path, damage):
    if damage == "missing":
        with pytest.raises(DataError, match="no such file"):
            flatten(str(tmp_path / "absent.sp"))
    elif damage == "unterminated":
        with pytest.raises(DataError, match="no .ends"):
            flatten(deck(tmp_path, SCHEMATIC.rsplit(".ends", 1)[0]))
    elif damage == "ports":
        with pytest.raises(DataError, match="ports of servo"):
            flatten(deck(tmp_path, SCHEMATIC.replace("xservo vdd 0 g_p g_n servo", "xservo vdd 0 g_p servo")))
    elif damage == "empty":
        with pytest.raises(DataError, match="no device"):
            flatten(deck(tmp_path, "* nothing\n.end\n"))
    else:
        devices = flatten(deck(tmp_path, SCHEMATIC))
        with pytest.raises(DataError, match="LEVEL:REGEX"):
            select(devices, "xservo")
