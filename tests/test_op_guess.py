# ==============================================================================
# test_op_guess.py  -  operating-point starts and state checks
# ==============================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from op_guess import (COPIES, RawError, bench_views, config_views, copy_targets, extracted_names, guess,  # noqa: E402
                      point_values, reach_copies)

RAW = """Title: * operating point with rst_n low at tt
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv-sweep\tvoltage
\t1\tv(xfe.vg_ref)\tvoltage
\t2\tv(xfe.settle_i)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t4.500000e-01
\t1.200000e+00
\t-1.0e-05
 1\t1.200000e+00
\t4.600000e-01
\t0.000000e+00
\t-1.4e-05
"""


def test_first_and_last_point(tmp_path):
    path = tmp_path / "dump.raw"
    path.write_text(RAW)
    assert point_values(path, 0) == {"xfe.vg_ref": 0.45, "xfe.settle_i": 1.2}
    assert point_values(path, -1) == {"xfe.vg_ref": 0.46, "xfe.settle_i": 0.0}


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_values", "not_a_number"])
def test_bad_rawfiles_fail(tmp_path, damage):
    path = tmp_path / "dump.raw"
    if damage == "truncated":
        path.write_text(RAW[:RAW.rindex("\t")])
    elif damage == "no_values":
        path.write_text(RAW[:RAW.index("Values:")])
    elif damage == "not_a_number":
        path.write_text(RAW.replace("4.600000e-01", "nan?"))
    with pytest.raises(RawError):
        point_values(path, -1)


def test_every_copy_gets_each_node():
    copies = COPIES["recovery"]
    assert copy_targets("xfe.vg_ref", copies) == ["xfe_a.vg_ref", "xfe_b.vg_ref", "xfe_c.vg_ref"]
    assert copy_targets("xfe.xctrl.q0", copies) == ["xfe_a.xctrl.q0", "xfe_b.xctrl.q0", "xfe_c.xctrl.q0",
                                                     "xfe_c.xlate.q0"]
    assert copy_targets("xfe.settle_i", copies)[-1] == "xfe_c.settle_p"
    assert copy_targets("xfe.settle_i_b", copies)[-1] == "xfe_c.settle_p_b"
    assert copy_targets("xfe.en1", copies)[-1] == "xfe_c.spare1"
    assert copy_targets("xfe.en1_b", copies)[-1] == "xfe_c.spare1_b"
    assert copy_targets("xel_p.mid", copies) == []


POINTS = {"xfe.xlna.xnet.xrp.mid": 0.44, "xfe.xlna.xnet.xrn.gate_a": 0.21, "xfe.xlna.gate_p": 0.45,
          "xfe.xpga.xnet.xrfp.mid": 0.60, "xfe.xlna.xota.ns": 0.20}
PATHS = {"lna_network": ["xfe.xlna.xnet"], "lna_ota": ["xfe.xlna.xota"]}


def test_inner_nets_take_the_extraction_name_where_every_view_draws_the_leaf():
    named = extracted_names(POINTS, PATHS, ({"lna_network", "lna_ota"}, {"lna_network", "lna_ota"}))
    assert named == {"xfe.xlna.xnet.xrp_mid": 0.44, "xfe.xlna.xnet.xrn_gate_a": 0.21, "xfe.xlna.gate_p": 0.45,
                     "xfe.xpga.xnet.xrfp.mid": 0.60, "xfe.xlna.xota.ns": 0.20}


def test_inner_nets_keep_the_schematic_name_where_no_view_draws_the_leaf():
    assert extracted_names(POINTS, PATHS, (set(), {"lna_ota"})) == POINTS


def test_inner_nets_are_left_out_where_the_views_differ():
    named = extracted_names(POINTS, PATHS, ({"lna_ota"}, {"lna_network", "lna_ota"}))
    assert named == {"xfe.xlna.gate_p": 0.45, "xfe.xpga.xnet.xrfp.mid": 0.60, "xfe.xlna.xota.ns": 0.20}


def test_views_of_the_project_benches():
    views = config_views()
    top = bench_views("top", views)
    loops = bench_views("lna_loops", views)
    assert top and all("lna_network" in drawn for drawn in top)
    # the loop amplifiers' configurations run the loop bench with the network as a schematic
    assert any("lna_network" in drawn for drawn in loops) and any("lna_network" not in drawn for drawn in loops)
    assert bench_views("no_such_bench", views) == []


def test_copies_share_one_parameter():
    text = guess([(["xfe_a.vg_ref", "xfe_b.vg_ref"], [0.39, 0.45, 0.50]), (["xfe_a.vbn"], [0.30, 0.31, 0.32])])
    assert ".param op_0000={vdd < 1.14 ? 0.3900 : vdd < 1.26 ? 0.4500 : 0.5000}" in text
    assert ".nodeset v(xfe_a.vg_ref)={op_0000}" in text
    assert ".nodeset v(xfe_b.vg_ref)={op_0000}" in text
    assert ".nodeset v(xfe_a.vbn)={op_0001}" in text
    assert text.count(".param") == 2


# Three stand-ins for the frontend level, with the state nets at fixed levels. xfe_c is the
# split copy, which also has settle_p. In fe_drop the code falls from 3 to 2 at 7 us.
STAND_IN = """* state check on stand-ins
.subckt ota ns=0.2 ps=0.8
vns ns 0 {ns}
vps ps 0 {ps}
.ends
.subckt lna gate=0.45 s1=0.45 ns=0.2 ps=0.8
vgp gate_p 0 {gate}
vgn gate_n 0 {gate}
vsp s1p 0 {s1}
vsn s1n 0 {s1}
xota ota ns={ns} ps={ps}
.ends
.subckt fe en3=1.2 settle=0 out=0.45 gate=0.45 ns=0.2 ps=0.8
BODY
.ends
.subckt fe_drop en3=1.2 settle=0 out=0.45 gate=0.45 ns=0.2 ps=0.8
DROP
.ends
.subckt fe_split en3=1.2 settle=0 settle_pga=0 out=0.45 gate=0.45 ns=0.2 ps=0.8
BODY
vp settle_p 0 {settle_pga}
.ends
vdd vdd 0 1.2
xfe_a A
xfe_b B
xfe_c C
.control
SETTINGS
tran 1u 10u
.endc
.include reach.inc
.control
echo "figures printed"
.endc
.end
"""

BODY = """ve1 en1 0 1.2
ve2 en2 0 1.2
ve3 en3 0 EN3
vs settle_i 0 {settle}
vr vg_ref 0 0.45
vop lna_p 0 {out}
von lna_n 0 {out}
xlna lna gate={gate} ns={ns} ps={ps}"""


def check(tmp_path, copy_a="fe", copy_b="fe", copy_c="fe_split", settings="set expect_code = 3\nset reach_time = 5u"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "reach.inc").write_text(reach_copies(COPIES["recovery"]))
    deck = STAND_IN.replace("xfe_a A", f"xfe_a {copy_a}").replace("xfe_b B", f"xfe_b {copy_b}")
    deck = deck.replace("xfe_c C", f"xfe_c {copy_c}").replace("SETTINGS", settings)
    deck = deck.replace("BODY", BODY.replace("EN3", "{en3}")).replace("DROP", BODY.replace("EN3", "pwl(0 1.2 7u 1.2 7.1u 0)"))
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def state(text, copy):
    match = re.search(rf"^{copy} state: code (\S+), settle (\S+), gate offset (\S+) mV, "
                      rf"output offset (\S+) mV, margin (\S+) mV$", text, re.MULTILINE)
    assert match, f"no state of {copy}"
    return dict(zip(("code", "settle", "gate", "out", "margin"), map(float, match.groups())))


def test_good_state_passes(tmp_path):
    status, text = check(tmp_path)
    assert status == 0, text
    assert "figures printed" in text
    assert state(text, "xfe_c")["code"] == 3
    assert state(text, "xfe_b")["gate"] == pytest.approx(0, abs=0.01)
    assert state(text, "xfe_a")["out"] == pytest.approx(0, abs=0.01)
    assert not re.search(r"^op_\w+\s*=", text, re.MULTILINE)


def test_signed_offsets_and_least_margin_in_either_order(tmp_path):
    # ns above ground is the least margin of copy a, then vdd - ps of copy b
    status, text = check(tmp_path, copy_a="fe ns=0.15 out=0.43", copy_b="fe ps=1.04", copy_c="fe_split gate=0.47")
    assert status == 0, text
    assert state(text, "xfe_a")["margin"] == pytest.approx(150, abs=0.1)
    assert state(text, "xfe_b")["margin"] == pytest.approx(160, abs=0.1)
    assert state(text, "xfe_a")["out"] == pytest.approx(-20, abs=0.1)
    assert state(text, "xfe_c")["gate"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("copies", [
    {"copy_b": "fe en3=0"},
    {"copy_a": "fe settle=1.2"},
    {"copy_c": "fe_split settle_pga=1.2"},
    {"copy_c": "fe_split gate=0.51"},
    {"copy_a": "fe out=0.39"},
    {"copy_b": "fe ps=1.15"},
    {"copy_c": "fe_split ns=0.05"},
    {"copy_c": "fe"},
])
def test_wrong_state_of_one_copy_stops_the_run(tmp_path, copies):
    status, text = check(tmp_path, **copies)
    assert status != 0
    assert "figures printed" not in text


def test_state_is_read_at_reach_time(tmp_path):
    status, text = check(tmp_path, copy_b="fe_drop")
    assert status == 0, text
    status, text = check(tmp_path / "late", copy_b="fe_drop", settings="set expect_code = 3\nset reach_time = 8u")
    assert status != 0
    assert state(text, "xfe_b")["code"] == 2


@pytest.mark.parametrize("settings", ["set expect_code = 0\nset reach_time = 5u", "set expect_code = 3",
                                      "set reach_time = 5u", "set expect_code = 3\nset reach_time = 20u"])
def test_wrong_or_missing_settings_stop_the_run(tmp_path, settings):
    status, text = check(tmp_path, settings=settings)
    assert status != 0
    assert "figures printed" not in text
