# ==============================================================================
# test_runs_report.py  -  records of the runs outside CI
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from runs_report import bench_lines, read_figures, spread  # noqa: E402
from wrdata import DataError  # noqa: E402


def run(arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "runs_report.py"), *arguments],
                          capture_output=True, text=True)


LOG = """ac tt: op_code=0, gain_db=40.137
ac ff_1v08_70c: op_code=0, gain_db=37.75
ac slow_cold: ngspice: exit code 1; see run.log
row gain, not measured: 1 of 3 runs gave no value: at slow_cold, ngspice: exit code 1
"""


def test_values_keep_each_corner_apart(tmp_path):
    log = tmp_path / "ac.log"
    log.write_text(LOG)
    figures, failures = bench_lines(log, "ac")
    assert figures == {"tt": {"op_code": 0.0, "gain_db": 40.137}, "ff_1v08_70c": {"op_code": 0.0, "gain_db": 37.75}}
    assert failures == {"slow_cold": "ngspice: exit code 1; see run.log"}
    result = run(["values", "--title", "Crossings", "--command", "make crossings", f"ac={log}:gain_db"])
    assert result.returncode == 0, result.stderr
    assert "| gain_db | 40.14 | 37.75 | no value |" in result.stdout
    assert "- slow_cold: `ngspice: exit code 1; see run.log`" in result.stdout
    assert "row gain, not measured" in result.stdout


def settled_run(tmp_path, runs_line=True):
    runs = tmp_path / "spec"
    for corner, value in (("tt", "-0.75"), ("slow_cold", "0.58")):
        folder = runs / "startup_settled" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_f            =  -1.7e-03 from=  4.3e-03 to=  4.5e-03\n"
                                        f"settled_fast_mv = {value}\nsettle_s = 2\n")
    log = tmp_path / "startup_settled.log"
    text = ("startup_settled tt: por_fast_us=1537.9, offset_fast_mv=-1.7404 and 98 more\n"
            "startup_settled slow_cold: por_fast_us=2002.5, offset_fast_mv=-2.1678 and 98 more\n")
    if runs_line:
        text += f"Not a sign-off. Schematic of bias and 6 more; runs in {runs}\n"
    log.write_text(text)
    return log, runs


def test_figures_left_out_come_from_each_run_log(tmp_path):
    log, _ = settled_run(tmp_path)
    figures, failures = bench_lines(log, "startup_settled", ["offset_fast_mv", "settled_fast_mv", "settle_s"])
    assert figures == {"tt": {"por_fast_us": 1537.9, "offset_fast_mv": -1.7404, "settled_fast_mv": -0.75, "settle_s": 2.0},
                       "slow_cold": {"por_fast_us": 2002.5, "offset_fast_mv": -2.1678, "settled_fast_mv": 0.58,
                                     "settle_s": 2.0}}
    assert failures == {}
    result = run(["values", "--title", "Start-up", "--command", "make startup-settled",
                  f"startup_settled={log}:settled_fast_mv"])
    assert result.returncode == 0, result.stderr
    assert "| settled_fast_mv | -0.75 | 0.58 |" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_folder"])
def test_figures_left_out_without_their_run_log_fail(tmp_path, damage):
    log, runs = settled_run(tmp_path, runs_line=damage != "no_folder")
    run_log = runs / "startup_settled" / "slow_cold" / "run.log"
    if damage == "missing":
        run_log.unlink()
    elif damage == "garbled":
        run_log.write_text("settled_fast_mv = 0.5.8\n")
    with pytest.raises(DataError):
        bench_lines(log, "startup_settled", ["settled_fast_mv"])
    result = run(["values", "--title", "Start-up", "--command", "make startup-settled",
                  f"startup_settled={log}:settled_fast_mv"])
    assert result.returncode != 0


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


@pytest.mark.parametrize("damage", ["missing", "garbled", "other_bench"])
def test_bad_logs_fail(tmp_path, damage):
    log = tmp_path / "ac.log"
    if damage == "garbled":
        log.write_text("ac tt: gain_db=forty\n")
    elif damage == "other_bench":
        log.write_text("band tt: f_low_hz=113\n")
    with pytest.raises(DataError):
        bench_lines(log, "ac")
    result = run(["values", "--title", "Crossings", "--command", "make crossings", f"ac={log}:gain_db"])
    assert result.returncode != 0


def test_garbled_figure_and_no_samples_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cmrr_db = 8o\n")
    with pytest.raises(DataError):
        read_figures(log, ["cmrr_db"])
    result = run(["samples", "--title", "Mismatch", "--command", "make mismatch", "--figure", "cmrr_db",
                  f"fast_hot={tmp_path}"])
    assert result.returncode != 0


def test_failure_carries_the_state_of_its_run(tmp_path):
    run_log = tmp_path / "run.log"
    run_log.write_text("op_code = 0\nop_gate_offset_mv = -102.2\nop_state: not the operating point expected\n")
    log = tmp_path / "ac.log"
    log.write_text(f"ac tt: gain_db=40.1\nac fast_hot: ngspice: exit code 1; see {run_log}\n")
    result = run(["values", "--title", "Crossings", "--command", "make crossings", f"ac={log}:gain_db"])
    assert result.returncode == 0, result.stderr
    assert "op_gate_offset_mv = -102.2" in result.stdout
    assert "last line `op_state: not the operating point expected`" in result.stdout


def test_introduction_and_views(tmp_path):
    log = tmp_path / "ac.log"
    log.write_text(LOG)
    intro = tmp_path / "intro.md"
    intro.write_text("## 1 Bench\n\nThe bench drives each branch.\n")
    result = run(["values", "--title", "Harmonics", "--command", "make harmonics", "--intro", str(intro),
                  "--views", "Every block is schematic.", f"ac={log}:gain_db"])
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert text.index("The bench drives each branch.") < text.index("Made by `make harmonics`")
    assert "Every block is schematic." in text and "LNA core is extracted" not in text
    unjudged = tmp_path / "unjudged.log"
    unjudged.write_text("ac tt: gain_db=40.1\n")
    result = run(["values", "--title", "Harmonics", "--command", "make harmonics", f"ac={unjudged}:gain_db"])
    assert "No row of the configuration judges" in result.stdout and "```" not in result.stdout
    for damage in ("missing", "empty"):
        path = tmp_path / f"{damage}.md"
        if damage == "empty":
            path.write_text("\n")
        result = run(["values", "--title", "Harmonics", "--command", "make harmonics", "--intro", str(path),
                      f"ac={log}:gain_db"])
        assert result.returncode != 0
