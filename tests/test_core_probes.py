# ==============================================================================
# test_core_probes.py  -  tail probes of the extracted LNA core
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from core_probes import ProbeError, input_fingers, main, read_subcircuit, tail_fingers  # noqa: E402

CORE = """* extracted
.subckt lna_ota vdd vss inp inn outp outn cmo vbn vbp s1p s1n tail_ctl
X0 ns vbn vss vss sg13_lv_nmos w=2u l=2u
X1 vss vbn ns vss sg13_lv_nmos
+ w=2u l=2u
X2 ns inp s1n vss sg13_lv_nmos w=8.75u l=2u
X3 ns vbp vdd vdd sg13_lv_pmos w=1u l=2u
X4 vss vss vss vss sg13_lv_nmos w=8.75u l=2u
.ends
"""


def test_tail_fingers_in_either_orientation(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    assert tail_fingers(read_subcircuit(path)) == ["x0", "x1"]


def test_sum_lines_per_instance(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    save, total = tmp_path / "save.inc", tmp_path / "sum.inc"
    assert main([str(path), str(save), str(total), "xa.xota", "xb.xota"]) == 0
    text = total.read_text()
    assert "let tail_0_now = abs(@n.xa.xota.x0.nsg13_lv_nmos[ids]) + abs(@n.xa.xota.x1.nsg13_lv_nmos[ids])" in text
    assert "let tail_1_now = abs(@n.xb.xota.x0" in text
    assert "x2." not in text and "x3." not in text and "x4." not in text
    assert save.read_text().count("save ") == 2


@pytest.mark.parametrize("damage", ["missing", "no_tail", "unterminated"])
def test_bad_cores_fail(tmp_path, damage):
    path = tmp_path / "core.spice"
    if damage == "no_tail":
        path.write_text(CORE.replace("vbn", "vbp"))
    elif damage == "unterminated":
        path.write_text(CORE.replace(".ends\n", ""))
    assert main([str(path), str(tmp_path / "s.inc"), str(tmp_path / "t.inc"), "xa.xota"]) == 1
    if damage != "missing":
        with pytest.raises(ProbeError):
            tail_fingers(read_subcircuit(path))


INPUTS = CORE.replace(".ends\n", """X5 s1p inn ns vss sg13_lv_nmos w=8.75u l=2u
X6 ps inp s1n ps sg13_lv_pmos w=8.75u l=2u
X7 s1p inn ps ps sg13_lv_pmos w=8.75u l=2u
X8 s1n inp ns vss sg13_lv_nmos w=8.75u l=2u
.ends
""")


def test_input_fingers_by_connection(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(INPUTS)
    fingers = input_fingers(read_subcircuit(path))
    assert fingers == {"n1": ("x2", "sg13_lv_nmos"), "n2": ("x5", "sg13_lv_nmos"),
                       "p1": ("x6", "sg13_lv_pmos"), "p2": ("x7", "sg13_lv_pmos")}


def test_vdss_lines(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(INPUTS)
    save, lets = tmp_path / "save.inc", tmp_path / "let.inc"
    assert main(["--vdss", str(path), str(save), str(lets), "xlna.xota"]) == 0
    assert "@n.xlna.xota.x6.nsg13_lv_pmos[vdss]" in save.read_text()
    text = lets.read_text()
    assert "let vdss_n1 = abs(@n.xlna.xota.x2.nsg13_lv_nmos[vdss])" in text
    assert "let vdss_p2 = abs(@n.xlna.xota.x7.nsg13_lv_pmos[vdss])" in text


@pytest.mark.parametrize("damage", ["missing", "no_pmos_input", "swapped_gate"])
def test_bad_inputs_fail(tmp_path, damage):
    path = tmp_path / "core.spice"
    text = INPUTS
    if damage == "no_pmos_input":
        text = text.replace("X7 s1p inn ps ps sg13_lv_pmos", "X7 s1p inn ps ps sg13_lv_nmos")
    elif damage == "swapped_gate":
        text = text.replace("X6 ps inp s1n", "X6 ps inn s1n")
    if damage != "missing":
        path.write_text(text)
    assert main(["--vdss", str(path), str(tmp_path / "s.inc"), str(tmp_path / "l.inc"), "xlna.xota"]) == 1
