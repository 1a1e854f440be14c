import math
import os
import pathlib
import subprocess
import sys

import pytest

from benches.model import netlist, params, waves
from benches.model.netlist import NetlistError
from benches.model.waves import WaveError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/params"
NS = 1e-9
RAIL = 1.2


def ramps(points, time):
    """Piecewise-linear wave through (time, value) points, flat outside them."""
    wave = []
    for t in time:
        if t <= points[0][0]:
            wave.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                wave.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            wave.append(points[-1][1])
    return wave


def read_waves(sae=None):
    """One read: CLK 50 % at 1.05 ns, PDB at 1.20, RWL at 1.30, SAE 10 % at 1.61 and 50 % at
    1.65 ns, SAE falling through 50 % at 2.20 ns; DL0 released from 1.16 to 1.20 V before RWL
    rises and kicked to 1.15 V, DL1 still."""
    time = [k * 0.005 * NS for k in range(801)]
    ns = lambda *pairs: [(t * NS, v) for t, v in pairs]  # noqa: E731
    sae = sae or ns((1.60, 0), (1.70, RAIL), (2.00, RAIL), (2.40, 0))
    return time, {
        "clk": ramps(ns((1.00, 0), (1.10, RAIL)), time),
        "pdb": ramps(ns((1.10, 0), (1.30, RAIL)), time),
        "rwl": ramps(ns((1.20, 0), (1.40, RAIL), (2.50, RAIL), (2.60, 0)), time),
        "sae": ramps(sae, time),
        "dl0": ramps(ns((1.05, 1.16), (1.25, 1.20), (1.61, 1.20), (2.20, 1.15)), time),
        "dl1": ramps(ns((0, 1.20)), time),
    }


def test_timing_at_half_the_rail():
    timing = waves.sense_timing(*read_waves(), RAIL)
    # a level of the rail instead of half of it, or twice a delay, moves each of these
    assert timing["t_rwl"] == pytest.approx(0.25 * NS, abs=1e-14)
    assert timing["t_pdb"] == pytest.approx(0.15 * NS, abs=1e-14)
    assert timing["t_sae"] == pytest.approx(0.35 * NS, abs=1e-14)
    assert timing["width"] == pytest.approx(0.55 * NS, abs=1e-14)
    assert timing["kicks"]["dl0"] == pytest.approx(-0.05, abs=1e-6)
    assert timing["releases"]["dl0"] == pytest.approx(0.04, abs=1e-6)
    assert timing["kicks"]["dl1"] == pytest.approx(0.0, abs=1e-9)


def test_timing_catches_a_swapped_sae_edge():
    # SAE high from the start and falling in the read: not a read from idle
    falling = [(0, RAIL), (1.60 * NS, RAIL), (1.70 * NS, 0)]
    with pytest.raises(WaveError, match="SAE is high"):
        waves.sense_timing(*read_waves(falling), RAIL)


def test_timing_catches_a_missing_pulse_end():
    with pytest.raises(WaveError, match="SAE does not fall"):
        waves.sense_timing(*read_waves([(1.60 * NS, 0), (1.70 * NS, RAIL)]), RAIL)


def test_crossings_interpolate_and_follow_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    wave = [0.0, 1.0, 0.0, 1.0]
    assert waves.crossings(time, wave, 0.25, True) == pytest.approx([0.25, 2.25])
    assert waves.crossings(time, wave, 0.25, False) == pytest.approx([1.75])


def test_trip_point_of_a_known_sweep():
    trip = 0.6137
    sweep = [0.001 * k for k in range(1201)]
    output = [min(RAIL, max(0.0, trip + 8 * (trip - v))) for v in sweep]
    assert waves.trip_point(sweep, output) == pytest.approx(trip, abs=1e-6)


def test_trip_point_needs_one_crossing():
    sweep = [0.1 * k for k in range(13)]
    with pytest.raises(WaveError, match="0 places"):
        waves.trip_point(sweep, [RAIL + 0.05] * len(sweep))
    wiggle = [RAIL if k in (0, 6, 7) else 0.0 for k in range(13)]
    with pytest.raises(WaveError, match="3 places"):
        waves.trip_point(sweep, wiggle)


def test_trip_point_from_a_dc_table():
    data = waves.table(CASES / "dc.txt")
    assert waves.trip_point(data["v(in)"], data["v(on0)"]) == pytest.approx(0.6)


def test_wire_capacitance_of_one_net():
    core = netlist.subckt((CASES / "core.spice").read_text(), "core")
    # to vss, to the data line (named in capitals), to PCB0 in attofarads; not bl1's
    assert core.wire("BL0") == pytest.approx(2.5e-15 + 0.5e-15 + 100e-18)
    assert core.wire("DL0") == pytest.approx(0.5e-15 + 1.2e-15)


def test_wire_of_a_net_without_capacitors_fails():
    core = netlist.subckt((CASES / "core.spice").read_text(), "core")
    with pytest.raises(NetlistError, match="no extracted capacitor on net_1"):
        core.wire("net_1")
    with pytest.raises(NetlistError, match="no net bl7"):
        core.wire("bl7")


def test_copies_bias_the_rest_and_keep_inner_nodes():
    core = netlist.subckt((CASES / "core.spice").read_text(), "core")
    sense = netlist.subckt((CASES / "sense.spice").read_text(), "sense")
    nodes = {"vdd": "rail", "vss": "0", "follow": "fol"}

    def bias(net):
        role = params.roles(net, 0)
        return None if role is None else nodes[role]

    lines = netlist.copies(core, "bl0", "m", bias, "t")
    assert lines[0] == "xt_X0 m 0 0 0 sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u"
    assert [line.split()[:5] for line in lines] == [
        ["xt_X0", "m", "0", "0", "0"], ["xt_X1", "0", "0", "m", "0"],
        ["xt_X3", "rail", "rail", "m", "rail"], ["xt_X4", "m", "rail", "fol", "0"]]
    lines = netlist.copies(sense, "DL0", "m", bias, "s")
    assert [line.split()[0] for line in lines] == ["xs_xpd0", "xs_xsp0", "xs_xsn0", "xs_xsep0", "xs_xsen0"]
    assert "xs_xsep0 s_sn0 0 s_sp0 rail" in lines[3]


def test_copies_refuse_an_undriven_node():
    sense = netlist.subckt((CASES / "sense.spice").read_text(), "sense")
    with pytest.raises(NetlistError, match="leaves .*fb0.* without a bias or a driver"):
        netlist.copies(sense, "SN0", "m", lambda net: {"vdd": "rail", "vss": "0"}.get(net.lower()), "s")


def test_garbled_or_unfinished_netlists_fail():
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.subckt((CASES / "noends.spice").read_text(), "core")
    with pytest.raises(NetlistError, match="not a number"):
        netlist.subckt((CASES / "garbled.spice").read_text(), "core")
    with pytest.raises(NetlistError, match="no subcircuit aarom_core"):
        netlist.subckt((CASES / "core.spice").read_text(), "aarom_core")


def test_numbers_with_scale_letters():
    assert netlist.number("0.136p") == pytest.approx(0.136e-12)
    assert netlist.number("76f") == pytest.approx(76e-15)
    assert netlist.number("1.48u") == pytest.approx(1.48e-6)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("5.679e-17") == pytest.approx(5.679e-17)


def test_garbled_or_missing_tables_fail():
    with pytest.raises(WaveError, match="4 expected"):
        waves.table(CASES / "short.txt")
    with pytest.raises(WaveError, match="not finite"):
        waves.table(CASES / "nan.txt")
    with pytest.raises(WaveError, match="no such file"):
        waves.table(CASES / "none.txt")
    with pytest.raises(WaveError, match="no vector"):
        waves.table(CASES / "dc.txt")["v(op0)"]


def test_ac_blocks_give_capacitance():
    blocks = waves.tables(CASES / "ac.txt")
    assert len(blocks) == 2
    values = []
    for names, rows in blocks:
        data = waves.complex_columns(CASES / "ac.txt", names, rows)
        values.append(-data["vm_bl0#branch"][0][1] / (2 * math.pi * rows[0][0]))
    assert values == pytest.approx([2e-15, 1e-15])


def test_kit_mismatch_coefficient():
    nmos = params.vt_coefficient(CASES / "models", "nmos")
    assert nmos == pytest.approx(3.9e-9)
    # one sigma of a 0.40/0.13 um cell: 3.9 mV um over sqrt(0.052 um2)
    assert params.sigma_vt(nmos, (0.40e-6, 0.13e-6)) == pytest.approx(0.0171026, rel=1e-5)
    assert params.sigma_vt(params.vt_coefficient(CASES / "models", "pmos"), (1.0e-6, 0.13e-6)) == pytest.approx(
        0.0061017, rel=1e-5)


def test_grid_and_rails():
    v = params.grid(1.08)
    assert len(v) == 65 and v[-1] == pytest.approx(1.28) and v[1] == pytest.approx(0.02)
    assert params.rails(1.32) == pytest.approx([1.12, 1.22, 1.32, 1.42, 1.52])
    with pytest.raises(params.ParamsError, match="not on the"):
        params.grid(1.21)


def test_script_fails_without_its_inputs(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/model/params.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
               SIGNOFF_NETLIST=str(CASES / "core.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "benches/model/params.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing.spice: cannot read" in result.stderr
    assert not (tmp_path / "params.json").exists()
