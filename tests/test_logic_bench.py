# ==============================================================================
# test_logic_bench.py  -  cell netlist conversion and logic bench parsing
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from cell_netlist import NetlistError, convert, kit_models, main as netlist_main  # noqa: E402
from logic_bench import BenchError, read_count, read_proof  # noqa: E402

KIT_SPICE = """
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
mn1 Y A_N VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

KIT_VERILOG = """
`timescale 1ns/10ps
`celldefine
module sg13g2_nand2b_1 (Y, A_N, B);
	output Y;
	input A_N, B;
	not (A_N__bar, A_N);
	nand (Y, A_N__bar, B);
endmodule
`endcelldefine
`celldefine
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
endmodule
`endcelldefine
"""

CELL = """* title
.subckt reg vdd vss d clk rst_n hold
+ out
xq q clk d rst_n vdd vss sg13g2_dfrbpq_1
xg out hold q vdd vss sg13g2_nand2b_1   ; hold gates the output
.ends reg
"""


# ------------------------------------------------------------------------------
# cell_netlist
# ------------------------------------------------------------------------------

def test_pins_follow_the_kit_order():
    text, cells = convert(CELL, "reg", KIT_SPICE, KIT_VERILOG)
    assert cells == ["sg13g2_dfrbpq_1", "sg13g2_nand2b_1"]
    assert "sg13g2_nand2b_1 xg (.Y(out), .A_N(hold), .B(q));" in text
    assert "sg13g2_dfrbpq_1 xq (.Q(q), .CLK(clk), .D(d), .RESET_B(rst_n));" in text
    assert "output wire out" in text
    for port in ("d", "clk", "rst_n", "hold"):
        assert f"input  wire {port}" in text
    assert "wire q;" in text
    assert "vdd" not in text and "vss" not in text


def test_swapped_pins_change_the_netlist():
    swapped = CELL.replace("xg out hold q", "xg out q hold")
    text, _ = convert(swapped, "reg", KIT_SPICE, KIT_VERILOG)
    assert ".A_N(q), .B(hold)" in text


def test_models_of_used_cells_only():
    text = kit_models(KIT_VERILOG, ["sg13g2_nand2b_1"])
    assert text.startswith("`timescale 1ns/10ps")
    assert "module sg13g2_nand2b_1" in text
    assert "sg13g2_dfrbpq_1" not in text
    with pytest.raises(NetlistError):
        kit_models(KIT_VERILOG, ["sg13g2_xor2_1"])


@pytest.mark.parametrize("change, message", [
    (("xg out hold q vdd vss", "xg out hold q vss vdd"), "VDD is on vss"),
    (("xg out hold q vdd vss", "xg out hold vdd vss"), "4 nets for the 5 pins"),
    (("sg13g2_nand2b_1", "sg13g2_nand9_1"), "not a kit cell"),
    (("xq q clk d", "xq q2 clk d"), "no driver"),
    (("xg out hold q", "xg q hold q"), "driven by both"),
    ((".ends reg", ""), "no .ends"),
    (("xg out", "mg out"), "only kit cells"),
])
def test_garbled_netlists_fail(change, message):
    with pytest.raises(NetlistError, match=message):
        convert(CELL.replace(*change), "reg", KIT_SPICE, KIT_VERILOG)


def test_missing_subckt_and_file_fail(tmp_path, capsys):
    with pytest.raises(NetlistError):
        convert(CELL, "other", KIT_SPICE, KIT_VERILOG)
    status = netlist_main([str(tmp_path / "none.spice"), "reg", "--cells", str(tmp_path / "x"),
                           "--verilog", str(tmp_path / "y")])
    assert status == 1
    assert "cell_netlist:" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# logic_bench parsing
# ------------------------------------------------------------------------------

def test_counts_read_exactly():
    output = "FAIL 10 ns step\nchecks = 2231\nfailures = 12\n"
    assert read_count(output, "failures") == 12
    assert read_count(output, "checks") == 2231


@pytest.mark.parametrize("output", [
    "",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures\n",
])
def test_missing_or_garbled_counts_fail(output):
    with pytest.raises(BenchError):
        read_count(output, "failures")


def test_proof_outcomes():
    proven = "Base case for induction length 1 proven.\nInduction step proven: SUCCESS!\n"
    mismatch = "SAT temporal induction proof finished - model found for base case: FAIL!\n"
    undecided = ("Induction step failed. Incrementing induction length.\n"
                 "Reached maximum number of time steps -> proof failed.\n")
    assert read_proof(proven) == "proven"
    assert read_proof(mismatch) == "mismatch"
    assert read_proof(undecided) == "undecided"


def test_proof_without_result_fails():
    with pytest.raises(BenchError):
        read_proof("Successfully finished Verilog frontend.\n")
