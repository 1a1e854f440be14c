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


def test_the_kick_is_the_least_value_over_the_window_less_the_start():
    # DL0 dips from 1.20 V to 1.10 V within the pulse and comes back to 1.17 V by its end:
    # the kick is the dip (-0.10 V), not the change end to end (-0.03 V)
    ns = lambda *pairs: [(t * NS, v) for t, v in pairs]  # noqa: E731
    time, wave = read_waves()
    wave["dl0"] = ramps(ns((1.05, 1.16), (1.25, 1.20), (1.61, 1.20), (1.80, 1.10), (2.20, 1.17)), time)
    timing = waves.sense_timing(time, wave, RAIL)
    assert timing["kicks"]["dl0"] == pytest.approx(-0.10, abs=1e-6)
    # a line that only rises: its least in the window is where the window opens (SAE at half
    # the rail, 1.65 ns), 0.05 V x 0.04 / 0.59 above its value at SAE's start (1.61 ns)
    wave["dl0"] = ramps(ns((1.05, 1.16), (1.25, 1.20), (1.61, 1.20), (2.20, 1.25)), time)
    assert waves.sense_timing(time, wave, RAIL)["kicks"]["dl0"] == pytest.approx(0.05 * 0.04 / 0.59, abs=1e-6)


def write_coupling(path, imag, real=0.2):
    """A one-point ac table of one measured net, share `real` (0.2) with the given imaginary part."""
    path.mkdir(parents=True, exist_ok=True)
    (path / "coupling.txt").write_text(f"frequency m_dl0 m_dl0\n1e8 {real} {imag}\n")


def test_the_coupling_check_holds_the_imaginary_part_near_what_the_runs_show(tmp_path):
    item = params.Measured("DL0", "dl0", [], 0.0)
    # DL3 at ff_hot showed 5.8e-3: passes; twice that, or 0.01 (the old bound), fails; either sign
    for imag, passes in ((5.8e-3, True), (-5.8e-3, True), (0.0116, False), (-0.0116, False), (0.01, False)):
        write_coupling(tmp_path / str(imag), imag)
        if passes:
            assert params.coupling_table(tmp_path / str(imag), [item]) == {"DL0": 0.2}
        else:
            with pytest.raises(params.ParamsError, match="moves"):
                params.coupling_table(tmp_path / str(imag), [item])
    # below a share of 0.28 the bound does not grow with it: a tenth of 0.2 is 0.02, which must fail
    write_coupling(tmp_path / "tenth", 0.019)
    with pytest.raises(params.ParamsError):
        params.coupling_table(tmp_path / "tenth", [item])
    # above, it grows at 2.5 % of the share: the fault's DL3 at ff_hot, 1.42e-2 of 0.639, passes;
    # 2.0e-2 of the same share, or 1.42e-2 of a share of 0.3, fails
    write_coupling(tmp_path / "fault", 0.0142, real=0.639)
    assert params.coupling_table(tmp_path / "fault", [item]) == {"DL0": 0.639}
    for name, imag, real in (("more", 0.02, 0.639), ("smaller", 0.0142, 0.3)):
        write_coupling(tmp_path / name, imag, real=real)
        with pytest.raises(params.ParamsError, match="moves"):
            params.coupling_table(tmp_path / name, [item])


def test_each_bit_has_its_own_trip_table(tmp_path):
    # two bits, each copy's output crossing its input at its own point: bit 1's 0.1 V above bit 0's
    sweep = [0.002 * k for k in range(601)]
    for k, rail in enumerate((1.1, 1.2)):
        sweep = [0.002 * n for n in range(round(rail / 0.002) + 1)]
        names = ["in", "r"] + [f"{kind}{bit}_{n}" for bit in range(2) for n in range(len(params.DVT)) for kind in ("on", "op")]
        rows = []
        for v in sweep:
            row = [v, v, rail]
            for bit in range(2):
                for n, dvt in enumerate(params.DVT):
                    for kind in ("on", "op"):
                        trip = 0.5 + 0.1 * bit + (0.3 if kind == "on" else -0.4) * dvt
                        row.append(min(rail, max(0.0, trip + 8 * (trip - v))))
            rows.append(" ".join(f"{x:.6g}" for x in row))
        (tmp_path / f"trip_{k}.txt").write_text(" ".join(["in"] + names) + "\n" + "\n".join(rows) + "\n")
    tables = params.trip_tables(tmp_path, [1.1, 1.2], bits=2)
    assert tables[0]["v"] == pytest.approx([0.5, 0.5], abs=1e-4)
    assert tables[1]["v"] == pytest.approx([0.6, 0.6], abs=1e-4)
    last = len(params.DVT) - 1
    assert tables[1]["vn"][last][1] == pytest.approx(0.6 + 0.3 * params.DVT[last], abs=1e-4)
    assert tables[0]["vp"][0][0] == pytest.approx(0.5 - 0.4 * params.DVT[0], abs=1e-4)
    with pytest.raises(WaveError, match="no vector"):
        params.trip_tables(tmp_path, [1.1, 1.2], bits=3)


def test_the_precharge_tables_and_a_device_that_does_not_drive_fail(tmp_path):
    v = [0.02 * k for k in range(71)]
    for k, rail in enumerate((1.1, 1.2)):
        rows = [f"{x:.4g} {rail} {x:.4g} 1e-12 {2e-4 * (rail - x):.6g} {3e-4 * (rail - x):.6g}" for x in v]
        (tmp_path / f"precharge_{k}.txt").write_text("v(dl) v(r) v(dl) i(va) i(vaon) i(vablon)\n" + "\n".join(rows) + "\n")
    off, on, bitline_on = params.precharge_tables(tmp_path, [1.1, 1.2], v)
    assert on[1][0] == pytest.approx(2e-4 * 1.2) and bitline_on[0][-1] == pytest.approx(3e-4 * (1.1 - 1.4))
    assert off[0][3] == pytest.approx(1e-12)
    # an on device that pushes its line away from the rail (a swapped sign) fails
    rows = [f"{x:.4g} 1.1 {x:.4g} 1e-12 {-2e-4 * (1.1 - x):.6g} {3e-4 * (1.1 - x):.6g}" for x in v]
    (tmp_path / "precharge_0.txt").write_text("v(dl) v(r) v(dl) i(va) i(vaon) i(vablon)\n" + "\n".join(rows) + "\n")
    with pytest.raises(params.ParamsError, match="does not drive"):
        params.precharge_tables(tmp_path, [1.1, 1.2], v)


def test_each_data_line_couples_to_the_others_by_their_extracted_capacitors():
    lines = netlist.subckt((CASES / "datalines.spice").read_text(), "lines")
    names = ["DL0", "DL1", "DL2"]
    assert params.dataline_neighbours(lines, "DL1", names) == pytest.approx({"DL0": 60e-18, "DL2": 57e-18})
    assert params.dataline_neighbours(lines, "DL0", names) == pytest.approx({"DL1": 60e-18})
    assert params.dataline_neighbours(lines, "DL2", names) == pytest.approx({"DL1": 57e-18})
    with pytest.raises(params.ParamsError, match="no net DL3"):
        params.dataline_neighbours(lines, "DL0", names + ["DL3"])
