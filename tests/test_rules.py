import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/rules.py"
CASES = ROOT / "tests/cases/rules"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

# layer numbers as the kit's layers_def.drc gives them
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD_block": (7, 21), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "PWell_block": (46, 21), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
KIT_NAMES = {
    "Activ": "activ_drw", "GatPoly": "gatpoly_drw", "Cont": "cont_drw", "nSD_block": "nsd_block",
    "Metal1": "metal1_drw", "Metal2": "metal2_drw", "pSD": "psd_drw", "IND": "ind_drw",
    "Metal3": "metal3_drw", "NWell": "nwell_drw", "PWell_block": "pwell_block",
    "Metal4": "metal4_drw", "Metal5": "metal5_drw", "TopMetal1": "topmetal1_drw",
    "TopMetal2": "topmetal2_drw",
}
TOL = 0.005
KNOWN_MISSES = {}


def write_gds(case, path, cell="aarom_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, rects in case["shapes"].items():
        index = layout.layer(*LAYERS[name])
        for r in rects:
            top.shapes(index).insert(db.DBox(*r))
    layout.write(str(path))


def run(gds, *extra, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), *extra], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+) .*\b(pass|fail)$", line)
        if m:
            out[m[1]] = (m[2], m[3])
            stem = m[1].replace("_space_min_um", "").replace("_max_um", "")
            v = re.search(r"\bviolations (\d+)\b", line)
            if v:
                out[stem + "_violations"] = (int(v[1]), m[3])
            at = re.search(r"\bat \((\S+), (\S+)\)", line)
            if at:
                out[stem + "_at"] = ([float(at[1]), float(at[2])], m[3])
        m = re.match(r"^rules: (pass|fail)$", line)
        if m:
            out["rules"] = m[1]
    return out


def case_params():
    for path in sorted(CASES.glob("*.json")):
        marks = [pytest.mark.xfail(reason=KNOWN_MISSES[path.stem], strict=True)] if path.stem in KNOWN_MISSES else []
        yield pytest.param(path, id=path.stem, marks=marks)


@pytest.mark.parametrize("path", list(case_params()))
def test_case(path, tmp_path):
    case = json.loads(path.read_text())
    gds = tmp_path / "case.gds"
    write_gds(case, gds)
    result = run(gds)
    got = figures(result.stdout)
    assert got.get("rules") in ("pass", "fail"), result.stdout + result.stderr
    assert result.returncode == (0 if got["rules"] == "pass" else 1), result.stdout + result.stderr
    for key, want in case["expect"].items():
        if key == "rules":
            assert got["rules"] == want, result.stdout
            continue
        assert key in got, f"{key} not printed:\n{result.stdout}"
        value = got[key][0]
        if want == "none":
            assert value == "none", result.stdout
        elif key.endswith("_violations"):
            assert value == want, result.stdout
        elif key.endswith("_at"):
            assert all(abs(v - w) <= TOL for v, w in zip(value, want)), f"{key} = {value}, want {want}\n{result.stdout}"
        else:
            assert value != "none" and abs(float(value) - want) <= TOL, f"{key} = {value}, want {want}\n{result.stdout}"


def test_every_figure_printed(tmp_path):
    case = json.loads((CASES / "m2_clear.json").read_text())
    gds = tmp_path / "case.gds"
    write_gds(case, gds)
    lines = run(gds).stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines[:-1]]
    want = ["lu_b_max_um"] + [f"metal{n}_{k}_space_min_um" for n in range(1, 6) for k in ("wide", "wide10")] \
        + ["topmetal2_wide_space_min_um"]
    assert names == want
    assert lines[-1] == "rules: pass"


def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert result.stdout.strip().endswith("rules: fail")


def test_empty_gds(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    result = run(gds)
    assert result.returncode == 2
    assert "empty file" in result.stderr


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled.txt", gds)
    result = run(gds)
    assert result.returncode == 2
    assert "rules: error" in result.stderr
    assert "rules: pass" not in result.stdout


def test_missing_cell(tmp_path):
    case = json.loads((CASES / "m2_clear.json").read_text())
    gds = tmp_path / "case.gds"
    write_gds(case, gds, cell="other")
    result = run(gds)
    assert result.returncode == 2
    assert "has no cell aarom_core" in result.stderr
    assert run(gds, "--cell", "other").returncode == 0


def test_no_shapes(tmp_path):
    gds = tmp_path / "bare.gds"
    write_gds({"shapes": {}}, gds)
    result = run(gds)
    assert result.returncode == 1
    assert "lu_b_max_um = none (no N+ active outside NWell)" in result.stdout


def test_no_kit(tmp_path):
    case = json.loads((CASES / "m2_clear.json").read_text())
    gds = tmp_path / "case.gds"
    write_gds(case, gds)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run(gds, env=env)
    assert result.returncode == 2
    assert "layers_def.drc" in result.stderr


def test_layers_match_kit():
    text = (KIT / "layers_def.drc").read_text()
    table = {m[0]: (int(m[1]), int(m[2]))
             for m in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    for name, ld in LAYERS.items():
        assert table[KIT_NAMES[name]] == ld, name


def test_values_match_kit():
    values = json.loads((KIT / "sg13g2_tech_default.json").read_text())
    flat = {}

    def walk(node):
        for k, v in node.items():
            if isinstance(v, dict):
                walk(v)
            else:
                flat[k] = v
    walk(values)
    sys.path.insert(0, str(SCRIPT.parent))
    try:
        import rules
    finally:
        sys.path.pop(0)
    assert rules.LU_B_UM == flat["LU_b"]
    kit = {"metal1_wide": "M1_e", "metal1_wide10": "M1_f", "topmetal2_wide": "TM2_bR"}
    for n in range(2, 6):
        kit[f"metal{n}_wide"] = "Mn_e"
        kit[f"metal{n}_wide10"] = "Mn_f"
    for name, _, width, run_um, space in rules.WIDE_RULES:
        key = kit[name]
        assert (width, run_um, space) == (flat[key + "_w"], flat[key + "_cr"], flat[key]), name
