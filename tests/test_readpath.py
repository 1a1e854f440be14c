import json

import numpy as np
import pytest

from model import readpath
from model.readpath import ModelError, Params, Ripple

I0 = 20e-6          # constant cell current
C_BL = 10e-15
C_DL = 5e-15
G_MUX = 1e-3        # an on mux as a plain conductance
G_PRE = 1e-3        # a precharge device on, as a plain conductance from the rail
TRIP = 0.5
VDD = 1.2


def simple(**change):
    """Parameters with answers known by hand: a constant-current cell, a conductance for a mux,
    constant capacitances, a trip point that moves linearly with each threshold shift."""
    rails = [VDD - 0.2, VDD - 0.1, VDD, VDD + 0.1, VDD + 0.2]
    v = [round(0.02 * k, 2) for k in range(71)]
    dvt = [-0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15]
    cell = [[[I0 * min(1.0, x / 0.1) for x in v] for _ in rails] for _ in dvt]
    mux = [[[0.0 if gate == 0 else G_MUX * (vb - vd) for vd in v] for vb in v] for gate in [0.0] + rails]
    data = {
        "corner": "test", "vdd": VDD, "temp": 27, "rails": rails, "v": v, "dvt": dvt,
        "cell": {"i": cell, "i_off": [[0.0] * len(v) for _ in rails], "sigma_vt": 0.02},
        "mux": {"i": mux, "sign": "bitline to data line"},
        "precharge": {"i_off": [[0.0] * len(v) for _ in rails],
                      "i_on": [[G_PRE * (rail - x) for x in v] for rail in rails],
                      "bitline_on": [[G_PRE * (rail - x) for x in v] for rail in rails]},
        "bitline": [{"name": "BL0", "bit": 0, "column": 0, "n_contacted": 16, "c": [C_BL] * len(v)},
                    {"name": "BL1", "bit": 0, "column": 1, "n_contacted": 15, "c": [C_BL] * len(v)}],
        "dataline": {f"DL{b}": {"c": [C_DL] * len(v)} for b in range(4)},
        "coupling": {"bl": 0.0, "dl": 0.0},
        "trip": {"v": [TRIP] * 5,
                 "vn": [[TRIP + 0.4 * d] * 5 for d in dvt],
                 "vp": [[TRIP - 0.6 * d] * 5 for d in dvt],
                 "bits": [{"v": [TRIP] * 5, "vn": [[TRIP + 0.4 * d] * 5 for d in dvt],
                           "vp": [[TRIP - 0.6 * d] * 5 for d in dvt]} for _ in range(4)],
                 "sigma_n": 0.02, "sigma_p": 0.01},
        "sae": {"t_rwl": [0.3e-9] * 5, "t_sae": [0.7e-9] * 5, "t_pdb": [0.1e-9] * 5,
                "width": [0.5e-9] * 5, "kick": [0.0] * 5},
        "replica": {"n_cells": 2, "n_mux": 6, "c_rbl": [60e-15] * len(v), "c_rdl": [5e-15] * len(v)},
    }
    data.update(change)
    return data


STILL = Ripple(0.0, 1e8, np.array([0.0]))


@pytest.fixture(scope="module")
def params():
    return Params(simple())


def test_a_constant_current_discharges_both_capacitances_at_i_over_c(params):
    after = 0.2e-9
    result = readpath.read(params, "BL0", 0, STILL, sense_times=[after])
    expected = VDD - I0 * after / (C_BL + C_DL)          # 0.933 V
    assert TRIP - result["at"][0][0] == pytest.approx(expected, abs=0.01)


def test_a_stored_one_with_no_leakage_stays_at_the_rail(params):
    result = readpath.read(params, "BL1", 1, STILL)
    assert result["margin"][0] == pytest.approx(VDD - TRIP, abs=1e-3)


def test_sae_at_the_static_rail_is_the_block_run_figure(params):
    result = readpath.read(params, "BL0", 0, STILL)
    assert result["t_sae"][0] == pytest.approx(0.3e-9 + 0.7e-9, abs=3e-12)


def test_trip_point_against_a_hand_computed_one(params):
    assert params.trip_point(VDD, 1.0, 0.0) == pytest.approx(TRIP + 0.4 * 0.02)
    assert params.trip_point(VDD, 0.0, 1.0) == pytest.approx(TRIP - 0.6 * 0.01)
    assert params.trip_point(VDD, -2.0, 3.0) == pytest.approx(TRIP - 0.4 * 0.04 - 0.6 * 0.03)


def test_a_weak_cell_and_a_low_trip_point_lower_margin_zero_at_four_and_a_half_sigma(params):
    unit = readpath.direction(params, "BL0", 0)
    # the cell's current is flat in the table, so only the trip point moves the margin:
    # down with the NMOS's threshold lowered and with the PMOS's raised
    assert unit[0] == pytest.approx(0.0, abs=1e-6)
    assert unit[1] < 0 and unit[2] > 0
    shifted = readpath.margin_4p5sigma(params, 0, STILL, unit, "BL0")[0]
    base = readpath.read(params, "BL0", 0, STILL)["margin"][0]
    drop = 4.5 * np.hypot(0.4 * 0.02, 0.6 * 0.01)
    assert base - shifted == pytest.approx(drop, abs=2e-3)


def test_ripple_square_with_its_edges():
    ripple = Ripple(0.1, 10e6, np.array([0.0]))
    period = 100e-9
    assert ripple.r(0.25 * period)[0] == pytest.approx(0.1)
    assert ripple.r(0.75 * period)[0] == pytest.approx(-0.1)
    assert ripple.r(0.5e-9)[0] == pytest.approx(0.0)
    assert ripple.slope(0.5e-9)[0] == pytest.approx(0.2 / 1e-9)
    assert ripple.slope(0.5 * period + 0.5e-9)[0] == pytest.approx(-0.2 / 1e-9)


def test_ripple_becomes_a_triangle_at_the_top_of_the_band():
    ripple = Ripple(0.1, 1e9, np.array([0.0]))
    assert ripple.r(0.5e-9)[0] == pytest.approx(0.1)
    assert ripple.r(0.25e-9)[0] == pytest.approx(0.0)


def test_the_worst_is_found_in_either_order():
    value, where = readpath.worst(np.array([[3.0, 1.0], [2.0, 5.0]]))
    assert value == 1.0 and where == (0, 1)
    value, where = readpath.worst(np.array([[5.0, 2.0], [1.0, 3.0]]))
    assert value == 1.0 and where == (1, 0)


def test_no_margin_or_a_margin_that_is_not_a_number_fails():
    with pytest.raises(ModelError):
        readpath.worst(np.array([]))
    with pytest.raises(ModelError):
        readpath.worst(np.array([1.0, float("nan")]))


def test_missing_parameters_fail():
    data = simple()
    del data["trip"]["bits"][1]["vn"]
    with pytest.raises(ModelError):
        Params(data)
    data = simple()
    del data["precharge"]["i_on"]
    with pytest.raises(ModelError):
        Params(data)


def test_a_table_of_the_wrong_shape_or_with_nan_fails():
    data = simple()
    data["trip"]["v"] = [TRIP] * 4
    with pytest.raises(ModelError):
        Params(data)
    data = simple()
    data["sae"]["t_sae"][2] = float("nan")
    with pytest.raises(ModelError):
        Params(data)


def test_a_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    with pytest.raises(ModelError):
        Params.load(path)
    with pytest.raises(ModelError):
        Params.load(tmp_path / "none.json")
    path.write_text(json.dumps(simple()))
    assert Params.load(path).corner == "test"


def coupled(neighbours):
    """BL1 (column 1) beside bitlines of columns 0 and 2, with the given capacitances."""
    data = simple()
    data["bitline"] = [{"name": f"BL{k}", "bit": 0, "column": k, "n_contacted": 8, "c": [C_BL] * 71} for k in range(3)]
    data["bitline"][1]["c_bitlines"] = neighbours
    data["dataline"]["DL0"]["c_bitlines"] = {}
    return Params(data)


def test_the_column_that_couples_most_is_picked_in_either_order():
    assert readpath.worst_neighbours(coupled({"BL0": 2.5e-15, "BL2": 2.0e-15}), "BL1") == ["BL0"]
    assert readpath.worst_neighbours(coupled({"BL0": 2.0e-15, "BL2": 2.5e-15}), "BL1") == ["BL2"]
    assert readpath.worst_neighbours(coupled({"BL0": 1e-18}), "BL1") == []


def test_a_falling_neighbour_pulls_a_stored_one_down_by_the_capacitive_divider():
    params = coupled({"BL0": 5e-15})
    alone = readpath.read(params, "BL1", 1, STILL, aggressors=[])
    pulled = readpath.read(params, "BL1", 1, STILL, aggressors=["BL0"])
    # the mux here is a plain conductance, so bitline and data line fall together by
    # c / (C_BL + C_DL) of the neighbour's 1.2 V swing: 5 fF of 15 fF, 0.4 V
    drop = alone["dl"][-1][0] - pulled["dl"][-1][0]
    assert drop == pytest.approx(5e-15 / (C_BL + C_DL) * VDD, rel=0.05)


def test_floating_neighbours_lighten_a_bitline_by_c_squared_over_their_own_capacitance():
    params = coupled({"BL0": 5e-15, "BL2": 2e-15})
    c_bl, _ = readpath.followers(params, "BL1")
    # both neighbours float: 10 fF less 25/10 and 4/10 fF
    assert float(c_bl(0.6)) == pytest.approx(C_BL - 2.5e-15 - 0.4e-15, rel=1e-6)
    # an aggressor is driven, so only the other one follows
    c_bl, _ = readpath.followers(params, "BL1", ["BL0"])
    assert float(c_bl(0.6)) == pytest.approx(C_BL - 0.4e-15, rel=1e-6)
    c_bl, _ = readpath.followers(params, "BL1", ["BL2"])
    assert float(c_bl(0.6)) == pytest.approx(C_BL - 2.5e-15, rel=1e-6)


def test_an_unselected_neighbour_rises_above_the_rail_as_the_read_bitline_precharges_from_0_v():
    params = coupled({"BL0": 5e-15})
    params.bitlines["BL0"]["c_bitlines"] = {"BL1": 5e-15}
    # floating at the rail, it takes 5 fF of its 10 fF from the 1.2 V rise beside it
    assert float(readpath.precharged_above(params, "BL0", "BL1", VDD)) == pytest.approx(VDD * 1.5, rel=1e-6)
    assert float(readpath.precharged_above(params, "BL0", "BL1", VDD, victim_before=VDD)) == pytest.approx(VDD)


def test_a_lifted_neighbour_beside_a_follower_pulls_a_stored_one_down_further():
    params = coupled({"BL0": 5e-15, "BL2": 5e-15})
    params.bitlines["BL0"]["c_bitlines"] = {"BL1": 5e-15}
    alone = readpath.read(params, "BL1", 1, STILL, aggressors=[])
    pulled = readpath.read(params, "BL1", 1, STILL, aggressors=["BL0"])
    # BL0 falls from 1.8 V; BL1 with BL2 following weighs 10 - 2.5 fF, and its data line 5 fF
    drop = alone["dl"][-1][0] - pulled["dl"][-1][0]
    assert drop == pytest.approx(5e-15 / (C_BL - 2.5e-15 + C_DL) * 1.5 * VDD, rel=0.05)


def gated(shape):
    """The simple parameters with a cell whose current follows its gate, and a wordline edge."""
    data = simple()
    v = data["v"]
    data["cell"] = {"gate": v, "i": [[[I0 * min(1.0, g / VDD) * min(1.0, x / 0.1) for x in v] for g in v]
                                     for _ in data["dvt"]],
                    "i_off": [0.0] * len(v), "sigma_vt": 0.02}
    times = [k * 10e-12 for k in range(-10, 41)]
    # the replica's wordline ramps in every case, so SAE comes as before
    data["sae"].update(shape_t=times, wl_shape=[[shape(t) for t in times]] * 5,
                       rwl_shape=[[min(max(t / 100e-12, 0.0), 1.0) for t in times]] * 5)
    return Params(data)


def test_the_cell_follows_its_wordline_edge():
    # a wordline that ramps from 0 to the rail over 100 ps from RWL's rise delivers half a
    # ramp's charge less than a step: the line lags by 50 ps of full current
    ramp = gated(lambda t: min(max(t / 100e-12, 0.0), 1.0))
    after = 0.3e-9
    result = readpath.read(ramp, "BL0", 0, STILL, sense_times=[after])
    expected = VDD - I0 * (after - 50e-12) / (C_BL + C_DL)
    assert TRIP - result["at"][0][0] == pytest.approx(expected, abs=0.005)
    # a wordline that never rises leaves the line at the rail
    low = gated(lambda t: 0.0)
    result = readpath.read(low, "BL0", 0, STILL, sense_times=[after])
    assert TRIP - result["at"][0][0] == pytest.approx(VDD, abs=1e-3)


def test_a_falling_bitline_pulls_its_own_data_line_through_their_coupling():
    params = Params(simple())
    still = Ripple(0.0, 1e8, np.array([0.0]))
    c = lambda v: np.full(np.shape(v), C_BL)
    d = lambda v: np.full(np.shape(v), C_DL)
    args = (params, still, 0.1e-9, 0.3e-9, 0.5e-9, 1, 0.0, 0, 0, c, d, 0.0, 0.0, 0)
    _, dl, _, bl = readpath._pair(*args, c_own=1e-15)
    _, dl_alone, _, _ = readpath._pair(*args)
    # no mux: the data line moves by c_own / C_DL of the bitline's fall, and not without it
    fall = VDD - bl[-1][0]
    assert fall > 0.2
    assert VDD - dl[-1][0] == pytest.approx(fall * 1e-15 / C_DL, rel=0.02)
    assert dl_alone[-1][0] == pytest.approx(VDD, abs=1e-6)


def test_a_neighbour_held_at_vss_neither_falls_nor_follows():
    params = coupled({"BL0": 5e-15, "BL2": 5e-15})
    params.bitlines["BL0"]["c_bitlines"] = {"BL1": 5e-15}
    for name in ("BL0", "BL2"):
        params.bitlines[name]["held_by"] = [1]
    c_bl, _ = readpath.followers(params, "BL1")
    assert float(c_bl(0.6)) == pytest.approx(C_BL, rel=1e-6)
    assert readpath.worst_neighbours(params, "BL1") == []
    alone = readpath.read(params, "BL1", 1, STILL, aggressors=[])
    asked = readpath.read(params, "BL1", 1, STILL, aggressors=["BL0"])
    assert asked["dl"][-1][0] == pytest.approx(alone["dl"][-1][0], abs=1e-6)
    # held only while column 2 is read, BL0 falls again beside BL1
    params.bitlines["BL0"]["held_by"] = [2]
    pulled = readpath.read(params, "BL1", 1, STILL, aggressors=["BL0"])
    assert alone["dl"][-1][0] - pulled["dl"][-1][0] > 0.3


def test_the_mux_follows_the_selected_y_as_it_sags():
    ramp = lambda t: min(max(t / 100e-12, 0.0), 1.0)
    params = gated(ramp)
    times = [k * 10e-12 for k in range(-10, 41)]
    after = 0.3e-9
    # a Y that falls to VSS at RWL's rise shuts the mux: the data line keeps the rail
    params.y_sag = readpath.Grid([params.rails, times], [[-2.0 if t >= 0 else 0.0 for t in times]] * 5, "y")
    shut = readpath.read(params, "BL0", 0, STILL, sense_times=[after])
    assert TRIP - shut["at"][0][0] == pytest.approx(VDD, abs=2e-3)
    # no sag: the line falls as with Y at the rail
    params.y_sag = readpath.Grid([params.rails, times], [[0.0] * len(times)] * 5, "y")
    level = readpath.read(params, "BL0", 0, STILL, sense_times=[after])
    assert TRIP - level["at"][0][0] == pytest.approx(VDD - I0 * (after - 50e-12) / (C_BL + C_DL), abs=0.005)


def test_one_batch_over_the_band_gives_each_frequency_its_own_worst():
    # a stored 1 whose data line keeps half its swing with the rails while the trip point
    # follows the rail: the ripple moves the margin, by an amount that depends on the frequency.
    # Two frequencies with unequal phase counts, in both orders: each row of the batched sweep
    # must equal the same frequency's phases read alone
    rails = [VDD - 0.2, VDD - 0.1, VDD, VDD + 0.1, VDD + 0.2]
    trip = [TRIP + 0.5 * (rail - VDD) for rail in rails]
    dvt = [-0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15]
    bit = {"v": trip, "vn": [[t + 0.4 * d for t in trip] for d in dvt], "vp": [[t - 0.6 * d for t in trip] for d in dvt]}
    params = Params(simple(coupling={"bl": 0.5, "dl": 0.5}, trip=dict(bit, bits=[bit] * 4, sigma_n=0.02, sigma_p=0.01)))

    def phases_of(frequency):
        count = 3 if frequency < 1e8 else 5
        return np.arange(count) / count
    unit = readpath.direction(params, "BL1", 1)
    alone = {}
    for frequency in (20e6, 600e6):
        ripple = Ripple(readpath.AMPLITUDE, frequency, phases_of(frequency))
        alone[frequency] = readpath.worst(readpath.margin_4p5sigma(params, 1, ripple, unit, "BL1"))[0]
    assert abs(alone[20e6] - alone[600e6]) > 1e-3
    for order in ([20e6, 600e6], [600e6, 20e6]):
        swept = readpath.sweep(params, np.array(order), phases_of, cases={(0, 1): readpath.Case("BL1", 1, [])})
        rows = swept["cases"][(0, 1)]["by_frequency"]
        assert [row[1] for row in rows] == order
        for value, frequency, _ in rows:
            assert value == pytest.approx(alone[frequency], abs=2e-4)


def test_each_bit_is_sensed_by_its_own_inverter():
    data = simple()
    dvt = data["dvt"]
    data["trip"]["bits"][2] = {"v": [0.7] * 5, "vn": [[0.7 + 0.4 * d] * 5 for d in dvt],
                               "vp": [[0.7 - 0.6 * d] * 5 for d in dvt]}
    params = Params(data)
    assert params.trip_point(VDD, 0.0, 0.0, 2) == pytest.approx(0.7)
    assert params.trip_point(VDD, 0.0, 0.0, 1) == pytest.approx(TRIP)
    assert params.trip_point(VDD, 1.0, 0.0, 2) == pytest.approx(0.7 + 0.4 * 0.02)
    # with its own input devices' sigma, a shift in sigma moves its trip point by its own
    data["trip"]["bits"][2]["sigma_n"] = 0.04
    assert Params(data).trip_point(VDD, 1.0, 0.0, 2) == pytest.approx(0.7 + 0.4 * 0.04)
    assert Params(data).trip_point(VDD, 1.0, 0.0, 1) == pytest.approx(TRIP + 0.4 * 0.02)
    del data["trip"]["bits"][2]["sigma_n"]
    # bit 2's stored 1 is read against its own, higher trip point
    data["bitline"].append({"name": "BL9", "bit": 2, "column": 1, "n_contacted": 15, "c": [C_BL] * 71})
    params = Params(data)
    one = readpath.read(params, "BL9", 1, STILL)["margin"][0]
    assert one == pytest.approx(VDD - 0.7, abs=1e-3)
    # a missing bit's table fails
    del data["trip"]["bits"][3]
    with pytest.raises(ModelError):
        Params(data)


def floating(share):
    """A stored 1 with no current on its bitline and data line (no cell, no leakage), each with
    the given share of its capacitance to VDD."""
    return Params(simple(coupling={"bl": share, "dl": share}))


@pytest.mark.parametrize("edge, before", [("rising", VDD - 0.2), ("falling", VDD + 0.2)])
def test_the_models_own_ripple_moves_a_floating_line_by_its_share_of_the_rail_step(edge, before):
    # 100 mV on each rail in antiphase: the rail between them steps by 0.4 V. The edge starts at
    # 0.2 ns, after the precharge ends (0.1 ns), and is over by 1.2 ns; the lines float from
    # 0.1 ns at the rail of before the edge, and move by the share of the step
    period = 100e-9
    start = 0.0 if edge == "rising" else 0.5
    phase = (start - 0.2e-9 / period) % 1.0
    ripple = Ripple(readpath.AMPLITUDE, 1 / period, np.array([phase]))
    step = 0.4 if edge == "rising" else -0.4
    for share in (0.3, 0.6):
        result = readpath.read(floating(share), "BL1", 1, ripple, sense_times=[1.1e-9], aggressors=[])
        line = result["at"][0][0] + TRIP
        assert line == pytest.approx(before + share * step, abs=3e-3)
        # the data line sits at the rail of before the edge until it starts
        k = int(np.searchsorted(result["times"], 0.15e-9))
        assert result["dl"][k][0] == pytest.approx(before, abs=2e-3)


def weak_in_the_trough():
    """A cell whose current does not depend on its threshold with its gate at the rail (it
    empties its lines long before SAE), but is weak, and the weaker for a raised threshold, with
    its gate 0.2 V lower, as the ripple's trough puts it."""
    data = simple()
    v = data["v"]

    def current(dvt, gate, x):
        strong, weak = 3 * I0, 0.15 * 3 * I0 * (1 - dvt / 0.3)
        blend = min(max((gate - 1.0) / 0.1, 0.0), 1.0)
        return (blend * strong + (1 - blend) * weak) * min(1.0, gate / 1.0) * min(1.0, x / 0.1)
    data["cell"] = {"gate": v, "i": [[[current(d, g, x) for x in v] for g in v] for d in data["dvt"]],
                    "i_off": [0.0] * len(v), "sigma_vt": 0.02}
    times = [k * 10e-12 for k in range(-10, 41)]
    ramp = [min(max(t / 50e-12, 0.0), 1.0) for t in times]
    data["sae"].update(shape_t=times, wl_shape=[ramp] * 5, rwl_shape=[ramp] * 5)
    return Params(data)


def test_the_direction_is_taken_again_where_the_ripple_is_worst():
    params = weak_in_the_trough()
    case = readpath.Case("BL0", 0, [])
    # at the still rail the cell's threshold does not move the margin
    unit = readpath.direction(params, "BL0", 0)
    assert abs(unit[0]) < 0.05
    swept = readpath.sweep(params, np.array([10e6]), lambda f: np.arange(8) / 8, cases={(0, 0): case})
    found = swept["cases"][(0, 0)]
    # in the trough it does, and the iterated direction holds the cell weak
    assert found["direction"][0] > 0.3
    # the least kept is below what the still direction gives over the same phases
    still = readpath.margin_4p5sigma(params, 0, Ripple(readpath.AMPLITUDE, 10e6, np.arange(8) / 8), unit, "BL0")
    assert found["margin"] < float(np.min(still)) - 0.01
    assert found["points"][0][1] == "direction at the still supply"


def beside(c_dd, c_db=0.0):
    """BL1 (bit 1) and BL0 (bit 0), both of column 0 and so selected together, with no
    capacitance between the bitlines: only DL0 couples to DL1 (c_dd) and to BL1 (c_db)."""
    data = simple()
    data["bitline"] = [{"name": "BL0", "bit": 0, "column": 0, "n_contacted": 16, "c": [C_BL] * 71},
                       {"name": "BL1", "bit": 1, "column": 0, "n_contacted": 8, "c": [C_BL] * 71}]
    data["dataline"]["DL0"]["c_datalines"] = {"DL1": c_dd}
    data["dataline"]["DL1"]["c_datalines"] = {"DL0": c_dd}
    data["dataline"]["DL0"]["c_bitlines"] = {"BL1": c_db}
    return Params(data)


@pytest.mark.parametrize("c_dd, c_db", [(0.5e-15, 0.0), (1.0e-15, 0.0), (0.0, 1.0e-15)])
def test_a_falling_data_line_of_the_same_column_pulls_a_stored_one_by_its_coupling(c_dd, c_db):
    params = beside(c_dd, c_db)
    alone = readpath.read(params, "BL1", 1, STILL, aggressors=[])
    pulled = readpath.read(params, "BL1", 1, STILL, aggressors=["BL0"])
    # DL0 falls as a stored 0's data line does; BL1 and DL1, tied by the mux's conductance,
    # move by the coupling's share of their capacitance, whether it lands on DL1 or on BL1
    aggressor = readpath.read(params, "BL0", 0, STILL, aggressors=[])
    k = len(pulled["dl"]) - 1
    fall = VDD - aggressor["dl"][min(k, len(aggressor["dl"]) - 1)][0]
    assert fall > 0.5
    drop = alone["dl"][-1][0] - pulled["dl"][-1][0]
    assert drop == pytest.approx((c_dd + c_db) / (C_BL + C_DL) * fall, rel=0.05)


def test_a_data_line_of_the_same_bit_or_another_column_couples_nothing():
    params = beside(1.0e-15)
    assert readpath.dataline_coupling_to(params, "BL1", "BL0") == (0.0, 1.0e-15)
    # in another column its mux is off while BL1 is read: its data line does not fall, and no
    # bitline capacitance makes it a neighbour
    params.bitlines["BL0"]["column"] = 1
    assert "BL0" not in readpath.moving_neighbours(params, "BL1")
    params = beside(1.0e-15)
    params.bitlines["BL0"]["bit"] = 1         # the same bit: the same data line
    assert readpath.dataline_coupling_to(params, "BL1", "BL0") == (0.0, 0.0)


def test_a_same_column_neighbour_is_taken_by_its_data_line_above_the_threshold_alone():
    above, below = 2 * readpath.COUPLED_DL, readpath.COUPLED_DL / 2
    assert readpath.moving_neighbours(beside(above), "BL1") == ["BL0"]
    assert readpath.moving_neighbours(beside(below), "BL1") == []
    # and from the other side
    assert readpath.moving_neighbours(beside(above), "BL0") == ["BL1"]


@pytest.mark.parametrize("table", [{"DL1": float("nan")}, {"DL1": -1e-16}, {"DL1": "0.05f"}, {"DL9": 1e-16},
                                   {"DL0": 1e-16}, ["DL1", 1e-16]])
def test_a_garbled_data_line_coupling_fails(table):
    data = simple()
    data["dataline"]["DL0"]["c_datalines"] = table
    with pytest.raises(ModelError):
        Params(data)
