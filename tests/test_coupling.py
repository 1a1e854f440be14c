import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/coupling.py"
CASES = ROOT / "tests/cases/coupling"
TOL = 5e-4
KINDS = ["bitline_to_rbl", "bitline_to_rdl", "data_line_to_rbl", "data_line_to_rdl"]


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\w+)_max_ff = (\S+) (?:(\w+) to (\w+)|no capacitor), at most 0\.2 (pass|fail)$", line)
        if match:
            found[match[1]] = (float(match[2]), match[3], match[4], match[5])
    return found


# case, exit code, {kind: (fF, victim)} for the kinds that must carry a figure, the pairs named as over
@pytest.mark.parametrize("case, code, expect, over", [
    ("pass_015", 0, {"bitline_to_rbl": (0.15, "BL15")}, []),
    ("fail_025", 1, {"bitline_to_rbl": (0.25, "BL15")}, ["BL15 to RBL"]),
    ("summed", 1, {"data_line_to_rdl": (0.21, "DL3")}, ["DL3 to RDL"]),
    ("both_orders", 1, {"bitline_to_rbl": (0.22, "BL14")}, ["BL14 to RBL"]),
    ("reversed_capitals", 1, {"data_line_to_rdl": (0.25, "DL1")}, ["DL1 to RDL"]),
    ("worst_first", 0, {"bitline_to_rbl": (0.12, "BL3"), "data_line_to_rdl": (0.11, "DL2")}, []),
    ("worst_second", 0, {"bitline_to_rbl": (0.12, "BL12"), "data_line_to_rdl": (0.11, "DL0")}, []),
    ("no_replica_coupling", 0, {kind: (0.0, None) for kind in KINDS}, []),
    ("picofarad", 1, {"bitline_to_rbl": (150.0, "BL15")}, ["BL15 to RBL"]),
])
def test_case(case, code, expect, over):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == code, result.stdout + result.stderr
    got = figures(result.stdout)
    assert sorted(got) == KINDS, result.stdout
    for kind, (value, victim) in expect.items():
        figure, named, _, verdict = got[kind]
        assert abs(figure - value) <= TOL, f"{kind} = {figure}, want {value}\n{result.stdout}"
        assert named == victim, result.stdout
        assert verdict == ("fail" if value > 0.2 else "pass")
    for kind in set(KINDS) - set(expect):
        assert got[kind][:2] == (0.0, None), result.stdout
    named_over = re.findall(r"^over 0\.2 fF: (\w+ to \w+) ", result.stdout, re.M)
    assert named_over == over, result.stdout
    assert result.stdout.rstrip().endswith("coupling: " + ("pass" if code == 0 else "fail"))


@pytest.mark.parametrize("case, message", [
    ("garbled_value", r"garbled_value\.spice: '1\.3\.9e-16' is not a number"),
    ("short_line", r"short_line\.spice: a capacitor needs two nets and a value"),
    ("no_rdl", r"no net RDL"),
    ("no_rbl", r"no net RBL"),
    ("no_bl7", r"no net BL7$"),
    ("other_cell", r"no subcircuit aarom_core"),
    ("no_capacitors", r"aarom_core has no capacitors"),
])
def test_unreadable_netlist_fails(case, message):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == 2, result.stdout + result.stderr
    assert re.search(message, result.stderr, re.M), result.stderr
    assert "coupling: pass" not in result.stdout
    assert not figures(result.stdout)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "absent.spice" in result.stderr
    assert "coupling: pass" not in result.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    result = run(path)
    assert result.returncode == 2
    assert "no subcircuit aarom_core" in result.stderr
