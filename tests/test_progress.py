import subprocess
import sys

import pytest

from benches import progress

SCRIPT = "benches/progress.py"


def test_the_last_timepoint_in_the_log_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"Reference value :  1.00000e-08\r Reference value :  2.50000e-08\r\nNo. of Data Rows\n")
    assert progress.reached_ns(log) == pytest.approx(25.0)


def test_a_missing_log_or_one_without_timepoints_gives_none(tmp_path):
    assert progress.reached_ns(tmp_path / "none.log") is None
    (tmp_path / "run.log").write_text("Circuit: readall\n")
    assert progress.reached_ns(tmp_path / "run.log") is None


def test_the_line_shows_the_share_simulated():
    assert progress.line("readall tt", 161.5, 646.0, 12.0) == "readall tt:  161.5 of 646.0 ns simulated ( 25%) after   12 s"
    assert "setting up" in progress.line("readall tt", None, 646.0, 3.0)


def test_progress_is_printed_while_the_command_runs_and_its_exit_code_is_kept(tmp_path):
    log = tmp_path / "run.log"
    child = ("import sys, time\n"
             f"open({str(log)!r}, 'w').write('Reference value :  3.23000e-07\\r')\n"
             "time.sleep(0.5)\n"
             "sys.exit(3)\n")
    result = subprocess.run([sys.executable, SCRIPT, "--log", str(log), "--stop-ns", "646", "--label", "readall tt",
                             "--every", "0.1", "--", sys.executable, "-c", child], capture_output=True, text=True)
    assert result.returncode == 3
    assert "readall tt:  323.0 of 646.0 ns simulated ( 50%)" in result.stdout


def test_no_command_or_a_command_that_cannot_start_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--log", "x", "--stop-ns", "10"], capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([sys.executable, SCRIPT, "--log", "x", "--stop-ns", "10", "--", str(tmp_path / "nothing")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "progress.py" in result.stderr


def test_the_end_comes_from_the_stimulus_file(tmp_path):
    stim = tmp_path / "readall.inc"
    stim.write_text("* readall: 64 reads\nvclk_source CLK_SOURCE 0 pwl(0 0)\n.param t_stop=646.000n reads=64\n")
    assert progress.stop_from(stim) == pytest.approx(646.0)
    stim.write_text("* readall: 64 reads\n")
    with pytest.raises(ValueError):
        progress.stop_from(stim)
    result = subprocess.run([sys.executable, SCRIPT, "--log", "x", "--stimulus", str(stim), "--", "true"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "t_stop" in result.stderr
