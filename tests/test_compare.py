import json
import math
import os
import pathlib
import re

import pytest

from benches import stimulus
from benches.blocks import run
from benches.compare import compare, netlist, supply
from benches.waveform import WaveformError
from tests import synthetic

ROOT = pathlib.Path(__file__).resolve().parents[1]

CASES = pathlib.Path(__file__).parent / "cases/compare"
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NS = 1e-9
START, STOP, READS = 25 * NS, 345 * NS, 32


def figures(name):
    return supply.figures(*supply.load(CASES / name), START, STOP, READS)


def test_constant_current_energy():
    # 1 ma for 320 ns at 1.2 v, over 32 reads
    values = figures("constant.txt")
    assert values["energy_j"] == pytest.approx(12.0e-12, rel=1e-9)
    assert values["mean_a"] == pytest.approx(1e-3, rel=1e-9)
    assert values["peak_a"] == pytest.approx(1e-3, rel=1e-9)
    assert values["rms_a"] == pytest.approx(1e-3, rel=1e-9)


def test_pulses_peak_rms_and_sign():
    # drawn: a 2 ma triangle 20 ns wide; returned: a 4 ma triangle 2 ns wide, which
    # is not a peak of the current drawn; the 10 ma spike at 6 ns lies before the window
    values = figures("pulse.txt")
    charge = 2e-3 * 20 * NS / 2 - 4e-3 * 2 * NS / 2
    square = 2 * (2e-3) ** 2 / 3 * 10 * NS + 2 * (4e-3) ** 2 / 3 * 1 * NS
    assert values["energy_j"] == pytest.approx(charge * 1.0 / READS, rel=1e-9)
    assert values["energy_j"] == pytest.approx(0.5e-12, rel=1e-9)
    assert values["peak_a"] == pytest.approx(2e-3, rel=1e-9)
    assert values["rms_a"] == pytest.approx(math.sqrt(square / (STOP - START)), rel=1e-9)
    assert values["rms_a"] == pytest.approx(341.565e-6, rel=1e-5)


def test_window_is_where_it_is_asked():
    time, current, voltage = supply.load(CASES / "pulse.txt")
    values = supply.figures(time, current, voltage, 0.0, 50 * NS, 1)
    assert values["peak_a"] == pytest.approx(10e-3, rel=1e-9)
    assert values["energy_j"] == pytest.approx(10e-3 * 2 * NS / 2 * 1.0, rel=1e-9)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "short.txt", "no_voltage.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(WaveformError):
        figures(name)


def test_no_reads_fails():
    with pytest.raises(WaveformError):
        supply.figures(*supply.load(CASES / "constant.txt"), START, STOP, 0)


def test_device_area():
    library = netlist.subcircuits(CASES / "blocks.spice")
    flat = netlist.devices("top", library)
    assert len(flat) == 3
    assert netlist.device_area_um2(flat) == pytest.approx(2 * 0.4 * (0.13 + 0.68) + 1.0 * (0.13 + 0.68), rel=1e-9)
    assert netlist.devices("doubled", library) == [("sg13_lv_nmos", pytest.approx(0.4e-6), pytest.approx(0.13e-6))] * 2
    assert len(netlist.devices("fingers", library)) == 1
    assert netlist.device_area_um2(netlist.devices("fingers", library)) == pytest.approx(2.0 * (0.13 + 0.68), rel=1e-9)
    for name in ("half", "unknown"):
        with pytest.raises(netlist.NetlistError):
            netlist.devices(name, library)


def test_table_netlist_pins_and_loads():
    module = json.loads((CASES / "module.json").read_text())
    library = netlist.subcircuits(STDCELL)
    text = netlist.table_spice(module, "t", ["A0", "A1", "Q0", "VDD", "VSS"], library, "test")
    lines = text.splitlines()
    assert ".subckt t A0 A1 Q0 VDD VSS" in lines
    # kit pin order: Y first
    assert "x7 n5 A0 VDD VSS sg13g2_inv_1" in lines
    assert "x8 Q0 n5 A1 VDD VSS sg13g2_nand2_1" in lines
    loads = {line.split()[1]: line.split()[-1] for line in lines if line.startswith("xw_")}
    assert loads == {"A0": "c=3.0f", "A1": "c=3.0f", "n5": "c=3.0f", "Q0": "c=2.0f"}


def test_wire_loads_at_the_metal2_rate_on_the_old_lengths():
    assert netlist.WIRE_F_PER_UM == pytest.approx(0.3e-15, rel=1e-12)
    assert netlist.wire_load_f(0) == pytest.approx(2.0e-15, rel=1e-9)
    assert netlist.wire_load_f(3) == pytest.approx(5.0e-15, rel=1e-9)
    # the lengths at 0.15 ff/um give the loads of the earlier records, 1 ff and 0.5 ff a pin
    assert netlist.WIRE_BASE_UM * 0.15e-15 == pytest.approx(1.0e-15, rel=1e-9)
    assert netlist.WIRE_PER_PIN_UM * 0.15e-15 == pytest.approx(0.5e-15, rel=1e-9)


def test_table_netlist_refuses_constants_and_missing_directions():
    library = netlist.subcircuits(STDCELL)
    module = json.loads((CASES / "module.json").read_text())
    module["cells"]["$abc$1$auto$8"]["connections"]["B"] = ["0"]
    with pytest.raises(netlist.NetlistError):
        netlist.table_spice(module, "t", ["A0", "A1", "Q0", "VDD", "VSS"], library, "test")
    module = json.loads((CASES / "module.json").read_text())
    del module["cells"]["$abc$1$auto$7"]["port_directions"]
    with pytest.raises(netlist.NetlistError):
        netlist.table_spice(module, "t", ["A0", "A1", "Q0", "VDD", "VSS"], library, "test")


# the fetch case and the energy window

ENERGY = (ROOT / "benches/energy.sp").read_text()
PERIOD = stimulus.PERIOD_NS * NS
VDD = 1.2


def test_energy_window_of_the_deck():
    window = compare.energy_window(ENERGY)
    assert window[0] == pytest.approx(25 * NS, rel=1e-12)
    assert window[1] == pytest.approx(345 * NS, rel=1e-12)
    assert window[2] == 32
    assert compare.warmup_reads(window) == 2
    assert len(stimulus.energy_sequence()) == 34


@pytest.mark.parametrize("old, new", [
    ("meas tran q_supply integ i(vsupply) from=25n to=345n\n", ""),
    ("/32*1e12", "/16*1e12"),
    ("from=25n to=345n\nmeas", "from=27n to=347n\nmeas"),
    ("from=25n to=345n\nmeas", "from=2x5n to=345n\nmeas"),
    ("let e_read_pj", "* let e_read_pj"),
])
def test_garbled_energy_window_fails(old, new):
    assert old in ENERGY
    with pytest.raises(compare.CompareError):
        compare.energy_window(ENERGY.replace(old, new))


def test_empty_energy_deck_fails():
    with pytest.raises(compare.CompareError):
        compare.energy_window("")


def test_fetch_sequence_is_warmup_and_counted_reads_in_order():
    assert compare.fetch_sequence((25 * NS, 345 * NS, 32)) == list(range(34))
    assert compare.fetch_sequence((5 * NS, 165 * NS, 16)) == list(range(16))
    with pytest.raises(compare.CompareError):
        compare.fetch_sequence((25 * NS, 665 * NS, 64))


def pwl_sources(text):
    """name -> [(t in s, level 0 or 1)] from the PWL sources of a stimulus include."""
    joined = re.sub(r"\n\+ ", " ", text)
    sources = {}
    for name, body in re.findall(r"(?m)^(\S+) \S+ 0 pwl\(([^)]*)\)", joined):
        fields = body.split()
        points = []
        for at, volts in zip(fields[::2], fields[1::2]):
            points.append((0.0 if at == "0" else float(at[:-1]) * NS, 1 if volts == "{vdd}" else 0))
        sources[name] = points
    return sources


def level_at(points, at):
    """The level where the source sits at `at`, halfway through an edge counted as the new level."""
    level = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at and (t0 + t1) / 2 <= at:
            level = v1
    return level


def test_fetch_stimulus_order_and_timing():
    text = compare.sequence_include("fetch", list(range(34)))
    sources = pwl_sources(text)
    assert sorted(sources) == ["va0_source", "va1_source", "va2_source", "va3_source", "va4_source", "va5_source", "vclk_source"]
    assert ".param t_stop=346.000n reads=34" in text

    # CLK: rises at 5, 15, ... 335 ns, 80 ps edges, high for 5 ns
    clock = sources["vclk_source"]
    rises = [t1 for (t0, v0), (t1, v1) in zip(clock, clock[1:]) if v0 == 0 and v1 == 1]
    assert rises == pytest.approx([(5 + 10 * index + 0.08) * NS for index in range(34)], abs=1e-15)
    assert level_at(clock, 9.9 * NS) == 1 and level_at(clock, 10.2 * NS) == 0

    # A0 moves 2.5 ns after each rise, after the latches closed: known points
    assert "va0_source A0_SOURCE 0 pwl(0 0 7.500n 0 7.580n {vdd} 17.500n {vdd} 17.580n 0 27.500n 0" in text

    def address(at):
        return sum(level_at(sources[f"va{bit}_source"], at) << bit for bit in range(6))

    for index in range(34):
        rise = (5 + 10 * index) * NS
        assert address(rise) == index
        assert address(rise + 2.4 * NS) == index
        if index < 33:
            assert address(rise + 2.6 * NS) == index + 1


def reads_file(path, sequence, words, delays=None, wrong=()):
    """CLK and Q for `sequence`; each Q takes its stored bit delays[index] ns (0.7 unless given) after
    its read's CLK rise, flipped where (read, bit) is in `wrong`, on a 50 ps grid."""
    synthetic.reads_file(path, sequence, words, VDD, delay_ns=0.7, delays=delays, wrong=wrong, step_ns=0.05)


WORDS = [(5 * index + 3) % 16 for index in range(64)]


def test_fetch_reads_right_and_clk_to_q(tmp_path):
    sequence = list(range(34))
    reads_file(tmp_path / "reads.txt", sequence, WORDS)
    result = compare.judge_reads(tmp_path / "reads.txt", sequence, WORDS, VDD)
    assert (result["words"], result["of"], result["reads"]) == (34, 34, 34)
    # from CLK through vdd/2, 25 ps into its 50 ps edge, to the middle of Q's edge
    assert result["delay_s"] == pytest.approx(0.675 * NS, abs=0.001 * NS)


@pytest.mark.parametrize("delays", [{5: 1.3, 20: 0.9}, {5: 0.9, 20: 1.3}])
def test_fetch_clk_to_q_worst_in_both_orders(tmp_path, delays):
    sequence = list(range(34))
    reads_file(tmp_path / "reads.txt", sequence, WORDS, delays)
    result = compare.judge_reads(tmp_path / "reads.txt", sequence, WORDS, VDD)
    assert result["delay_s"] == pytest.approx(1.275 * NS, abs=0.001 * NS)


def test_fetch_wrong_word_counts(tmp_path):
    sequence = list(range(34))
    reads_file(tmp_path / "reads.txt", sequence, WORDS, wrong={(12, 2)})
    result = compare.judge_reads(tmp_path / "reads.txt", sequence, WORDS, VDD)
    assert result["words"] == 33
    assert result["delay_s"] == pytest.approx(PERIOD / 2, rel=1e-9)


def test_fetch_reads_missing_short_or_garbled_fail(tmp_path):
    sequence = list(range(34))
    with pytest.raises(WaveformError):
        compare.judge_reads(tmp_path / "reads.txt", sequence, WORDS, VDD)
    reads_file(tmp_path / "reads.txt", sequence[:30], WORDS)
    with pytest.raises(WaveformError):
        compare.judge_reads(tmp_path / "reads.txt", sequence, WORDS, VDD)
    reads_file(tmp_path / "reads.txt", sequence, WORDS)
    lines = (tmp_path / "reads.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "reads.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        compare.judge_reads(tmp_path / "reads.txt", sequence, WORDS, VDD)


def test_fetch_decks_take_the_fetch_stimulus_and_write_the_reads():
    decks = compare.energy_decks(ENERGY, "/tmp/fetch.inc")
    assert sorted(decks) == ["energy", "fetch_energy"]
    assert "build/stim/energy.inc" in decks["energy"] and "reads.txt" not in decks["energy"]
    fetch = decks["fetch_energy"]
    assert ".include /tmp/fetch.inc" in fetch and "build/stim/energy.inc" not in fetch
    assert "wrdata reads.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)" in fetch
    assert "from=25n to=345n" in fetch and "/32*1e12" in fetch
    # one run gives energy, peak and rms: the deck takes steps of at most 10 ps
    assert ".tran 10p {t_stop} 0 10p" in decks["energy"] and ".tran 10p {t_stop} 0 10p" in fetch
    with pytest.raises(compare.CompareError):
        compare.energy_decks(ENERGY.replace(".tran 10p {t_stop} 0 10p", ".tran 100p {t_stop} 0 1n"), "/tmp/fetch.inc")
    with pytest.raises(compare.CompareError):
        compare.energy_decks(ENERGY.replace("\nrun\n", "\n"), "/tmp/fetch.inc")
    with pytest.raises(compare.CompareError):
        compare.energy_decks(ENERGY.replace("build/stim/energy.inc", "build/stim/readall.inc"), "/tmp/fetch.inc")


def test_random_words_are_the_user_pattern():
    assert compare.random_words() == [int(line, 16) for line in (ROOT / "tests/cases/user/random.hex").read_text().split()]
    assert compare.random_words(1) != compare.random_words()


def test_prepare_includes_the_given_core(tmp_path):
    core = tmp_path / "aarom_core.spice"
    core.write_text(".subckt aarom_core\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(compare.energy_decks(ENERGY, "/tmp/fetch.inc")["fetch_energy"])
    out = compare.prepare(deck, run.corner("tt"), tmp_path / "aarom", core)
    included = re.findall(r"(?m)^\.include (\S+)$", (out / "run.sp").read_text())
    assert str(core) in included and str(run.EXTRACTED_CORE) not in included
    assert run.EXTRACTED_CORE == ROOT / "build/extracted/aarom_core.spice"
    with pytest.raises(compare.CompareError):
        compare.prepare(deck, run.corner("tt"), tmp_path / "table", None)
