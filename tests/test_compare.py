import json
import math
import os
import pathlib

import pytest

from benches.compare import netlist, supply
from benches.waveform import WaveformError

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
    with pytest.raises(netlist.NetlistError):
        netlist.devices("doubled", library)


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
    assert loads == {"A0": "c=1.5f", "A1": "c=1.5f", "n5": "c=1.5f", "Q0": "c=1.0f"}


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
