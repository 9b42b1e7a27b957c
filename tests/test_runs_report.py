# ==============================================================================
# test_runs_report.py  -  records of the runs outside CI
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from runs_report import read_figures, read_values, spread  # noqa: E402
from wrdata import DataError  # noqa: E402


def run(arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "runs_report.py"), *arguments],
                          capture_output=True, text=True)


def write_sim(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    (folder / "sim.log").write_text("ac tt: gain_db=40.1\nrow gain, met on the schematic: 40.1 dB at tt\n")


def test_values_keep_each_corner_apart(tmp_path):
    write_sim(tmp_path, "row,where,value,unit,netlist\ngain,tt,40.1,dB,schematic\ngain,ff_1v08_70c,37.75,dB,schematic\n")
    table = read_values(tmp_path / "spec" / "values.csv")
    assert table == {"gain": {"tt": 40.1, "ff_1v08_70c": 37.75}}
    result = run(["values", "--title", "Crossings", "--command", "make crossings",
                  f"ac={tmp_path}:{tmp_path / 'sim.log'}"])
    assert result.returncode == 0, result.stderr
    assert "| gain | 40.1 | 37.75 |" in result.stdout
    assert "row gain, met on the schematic" in result.stdout


def test_spread_in_both_orders():
    assert spread([3.0, None, -1.0]) == (-1.0, 3.0)
    assert spread([-1.0, 3.0]) == (-1.0, 3.0)
    assert spread([None, None]) is None


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nlna_offset_mv = -2.5\ncmrr_db = 81.25\nop_state: wrong\n")
    found, last = read_figures(log, ["lna_offset_mv", "cmrr_db", "gate_cm_v"])
    assert found == {"lna_offset_mv": -2.5, "cmrr_db": 81.25, "gate_cm_v": None}
    assert last == "op_state: wrong"


def test_samples_report(tmp_path):
    for number, value in ((1, "90"), (2, "70.5")):
        folder = tmp_path / f"slow_cold_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(f"cmrr_db = {value}\n")
    folder = tmp_path / "slow_cold_sample_3"
    folder.mkdir()
    (folder / "run.log").write_text("op_state: not the operating point expected\n")
    result = run(["samples", "--title", "Mismatch", "--command", "make mismatch", "--figure", "cmrr_db",
                  f"slow_cold={tmp_path}:slow_cold, 0 dB"])
    assert result.returncode == 0, result.stderr
    assert "## slow_cold, 0 dB" in result.stdout
    assert "| cmrr_db | 2 | 70.5 | 90 |" in result.stdout
    assert "sample 3: `op_state: not the operating point expected`" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "garbled", "header"])
def test_bad_values_fail(tmp_path, damage):
    if damage == "garbled":
        write_sim(tmp_path, "row,where,value,unit,netlist\ngain,tt,forty,dB,schematic\n")
    elif damage == "header":
        write_sim(tmp_path, "name,corner\ngain,tt\n")
    else:
        (tmp_path / "sim.log").write_text("")
    with pytest.raises(DataError):
        read_values(tmp_path / "spec" / "values.csv")
    result = run(["values", "--title", "Crossings", "--command", "make crossings",
                  f"ac={tmp_path}:{tmp_path / 'sim.log'}"])
    assert result.returncode != 0


def test_garbled_figure_and_no_samples_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cmrr_db = 8o\n")
    with pytest.raises(DataError):
        read_figures(log, ["cmrr_db"])
    result = run(["samples", "--title", "Mismatch", "--command", "make mismatch", "--figure", "cmrr_db",
                  f"fast_hot={tmp_path}"])
    assert result.returncode != 0
