"""The read path of aarom as equations, on parameters from block runs at one corner.

Every voltage is taken against the macro's VSS, which moves with the ripple. With
the ripple r(t) on each rail in antiphase (VDD = vdd + r, VSS = -r), the rail is

    rail(t) = vdd + 2 r(t)

Until PDB rises, the precharge devices drive a bitline and its data line from the rail with
their on-current, I_pb(rail, BL) and I_pd(rail, DL) (gate at VSS, from a block run), integrated
from before CLK's rise, so that a line lags a moving rail as the macro's does. As the precharge
ends, each steps up by its share of capacitance to its precharge gate times the rail (the data
line's step measured at the port in a block run, the bitline's share in an ac block run); for
the selected bitline BL and data line DL of one bit,

    C_BL(BL) dBL/dt = 2 a_bl C_BL dr/dt - I_cell(WL, BL; dVt) - n_off I_off(BL) - I_mux(Y; BL, DL) + i_agg
                      + c_WL dWL/dt + [t < t_PDB] I_pb(rail, BL)
    C_DL(DL) dDL/dt = 2 a_dl C_DL dr/dt + I_mux(Y; BL, DL) - 3 I_mux(0; 0, DL) + I_pre(rail, DL)
                      + c_own (dBL/dt - 2 a_bl dr/dt) + i_agg,DL

where I_cell is the selected cell's current (a stored 0 only) at its wordline's voltage WL(t),
the row decoder's edge measured in a block run and scaled by the rail; n_off the other stored
0s and the bitline's hold devices, all with their gates at 0; I_mux the selected mux device
from bitline to data line with its gate on the selected Y(t), which sags below the rail as the
bitlines and data lines fall under it (measured in a block run); 3 I_mux(0; 0, DL) the three
unselected mux devices towards bitlines that sit discharged; I_pre the data-line precharge
PMOS's, on (I_pd) until PDB rises and off after; a the share of a node's capacitance to VDD; c_own the bitline's extracted
capacitance to its own data line, through which a falling bitline pulls its data line before
the mux conducts; c_WL the capacitance from a stored 0's wordline to its bitline (the cell's
gate over its drain), which lifts the bitline as the wordline rises; and i_agg the current that
the lines falling in the same read couple in (c_ij dV_j/dt): the replica's bitline RBL and data
line RDL in every read, through their extracted capacitance to each bitline and data line, and
the bitlines of the same column in the other bits that hold a 0 in the row read, with their data
lines, which fall behind them beside this one's. A bitline of another column that no hold keeps at VSS may float: left at the
rail by the read before, it starts above it, lifted by c_ij/C_j of the rise of this bitline's
precharge from 0 V, and falls if its cell in the row read holds a 0; one that floats low
follows this bitline by c_ij/C_j, which leaves this bitline c_ij^2/C_j lighter. With the
holds drawn, every bitline of another column is held at VSS while this one is read, and
neither happens.

The replica bitline RBL and its data line RDL follow the same equations, with
n_cells cells in parallel on RWL(t) and n_mux mux devices in parallel. The detector, a copy
of the sense inverter, trips when RDL falls below the trip point; SAE rises
t_logic later, where t_logic is what the block run of core and control together
adds to the replica's own crossing at each static rail. SAE's rise steps each
data line by the kickback measured in that run. At sense, within SAE's pulse,

    margin_0 = min(trip - DL)   for a stored 0
    margin_1 = min(DL - trip)   for a stored 1

with the trip point that of the bit's own enabled sense inverter at the rail of that instant.
Mismatch shifts the selected cell's threshold and the sense inverter's NMOS and PMOS input
devices' thresholds. The 4.5-sigma point of each bit and state is found along the direction
in which the margin falls fastest: first at the still supply, then again at the worst ripple
frequency and phase with the devices shifted, until the worst point stops moving; each device
alone at 4.5 sigma is read too, and the least of every point read is kept.
"""
import json
import math

import numpy as np

NANO = 1e-9
STEP = 2e-12        # integration step: the fastest node's time constant is tens of ps
EDGE = 1e-9         # the ripple's square-wave edges
AMPLITUDE = 0.1     # ripple peak on each rail
SIGMAS = 4.5
COUPLED = 0.1e-15   # bitline-to-bitline capacitance below which a neighbour is left out
COUPLED_DL = 0.02e-15  # the same for a data line: 0.3 % of its 6 fF, 4 mV of a full swing beside it
PRECHARGED = 0.3e-9  # the lines are integrated from this long before CLK's rise: three time
                     # constants of a precharge device into its line, so that a rail edge under
                     # way at the CLK rise leaves its lag


class ModelError(Exception):
    pass


class Grid:
    """Multilinear interpolation on a regular grid; each coordinate is held to the grid's range."""

    def __init__(self, axes, values, name):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.values = np.asarray(values, dtype=float)
        self.name = name
        shape = tuple(len(axis) for axis in self.axes)
        if self.values.shape != shape:
            raise ModelError(f"{name}: table of shape {self.values.shape}, axes give {shape}")
        if len(self.axes) > 3:
            raise ModelError(f"{name}: more than three axes")
        if not np.all(np.isfinite(self.values)):
            raise ModelError(f"{name}: table holds a value that is not a number")
        for axis in self.axes:
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"{name}: an axis is not increasing")

    def __call__(self, *coords):
        if len(self.axes) == 1:
            return np.interp(coords[0], self.axes[0], self.values)
        index, frac = [], []
        for axis, c in zip(self.axes, coords):
            c = np.minimum(np.maximum(np.asarray(c, dtype=float), axis[0]), axis[-1])
            i = np.minimum(np.searchsorted(axis, c, side="right") - 1, len(axis) - 2)
            index.append(i)
            frac.append((c - axis[i]) / (axis[i + 1] - axis[i]))
        if len(self.axes) == 2:
            (i, j), (f, g) = index, frac
            v = self.values
            return ((1 - f) * ((1 - g) * v[i, j] + g * v[i, j + 1])
                    + f * ((1 - g) * v[i + 1, j] + g * v[i + 1, j + 1]))
        (i, j, k), (f, g, h) = index, frac
        v = self.values
        low = (1 - g) * ((1 - h) * v[i, j, k] + h * v[i, j, k + 1]) + g * ((1 - h) * v[i, j + 1, k] + h * v[i, j + 1, k + 1])
        high = (1 - g) * ((1 - h) * v[i + 1, j, k] + h * v[i + 1, j, k + 1]) + g * ((1 - h) * v[i + 1, j + 1, k] + h * v[i + 1, j + 1, k + 1])
        return (1 - f) * low + f * high


def _get(data, path):
    node = data
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"params: no {path}")
        node = node[key]
    return node


class Params:
    """The model's parameters at one corner, as benches/model/params.py writes them."""

    def __init__(self, data):
        self.corner = _get(data, "corner")
        self.vdd = float(_get(data, "vdd"))
        self.rails = np.asarray(_get(data, "rails"), dtype=float)
        self.v = np.asarray(_get(data, "v"), dtype=float)
        self.dvt = np.asarray(_get(data, "dvt"), dtype=float)
        gates = np.concatenate(([0.0], self.rails))
        cell = _get(data, "cell")
        if "gate" in cell:
            # the cell's current against its gate, which follows the wordline's edge
            self.cell = Grid([self.dvt, cell["gate"], self.v], cell["i"], "cell.i")
            off = Grid([self.v], cell["i_off"], "cell.i_off")
            self.cell_off = lambda rail, v: off(v)
        else:
            # a table at the rail alone: the gate is at the rail once the wordline is up
            self.cell = Grid([self.dvt, self.rails, self.v], cell["i"], "cell.i")
            self.cell_off = Grid([self.rails, self.v], cell["i_off"], "cell.i_off")
        self.sigma_cell = float(_get(data, "cell.sigma_vt"))
        sign = _get(data, "mux.sign") if "sign" in _get(data, "mux") else "bitline to data line"
        mux = np.asarray(_get(data, "mux.i"), dtype=float)
        self.mux = Grid([gates, self.v, self.v], mux if sign == "bitline to data line" else -mux, "mux.i")
        self.pre_off = Grid([self.rails, self.v], _get(data, "precharge.i_off"), "precharge.i_off")
        # the precharge devices on, gate at VSS: the data line's, and the bitline's (the same
        # devices, in their numbers, precharge RDL and RBL)
        self.pre_on = Grid([self.rails, self.v], _get(data, "precharge.i_on"), "precharge.i_on")
        self.pre_bl_on = Grid([self.rails, self.v], _get(data, "precharge.bitline_on"), "precharge.bitline_on")
        self.bitlines = {}
        for line in _get(data, "bitline"):
            self.bitlines[line["name"]] = {
                "bit": int(line["bit"]), "column": int(line["column"]),
                "n_contacted": int(line["n_contacted"]),
                "held_by": [int(c) for c in line.get("held_by", [])],
                "c_bitlines": {name: float(c) for name, c in line.get("c_bitlines", {}).items()},
                "c_replica": {name: float(c) for name, c in line.get("c_replica", {}).items()},
                "c": Grid([self.v], line["c"], f"bitline {line['name']} c")}
        self.datalines = {name: Grid([self.v], _get(data, f"dataline.{name}.c"), f"dataline {name} c")
                          for name in _get(data, "dataline")}
        # before SAE the sense inverter is off, and its input carries less capacitance
        self.dataline_coupling = {name: {bl: float(c) for bl, c in entry.get("c_bitlines", {}).items()}
                                  for name, entry in _get(data, "dataline").items()}
        self.datalines_idle = {name: Grid([self.v], entry.get("c_idle", entry["c"]), f"dataline {name} c_idle")
                               for name, entry in _get(data, "dataline").items()}
        # each data line's extracted capacitance to the other data lines, which fall beside it when their
        # bits hold a 0 in the word read
        self.dataline_datalines = {}
        for name, entry in _get(data, "dataline").items():
            table = entry.get("c_datalines", {})
            if not isinstance(table, dict):
                raise ModelError(f"params: dataline.{name}.c_datalines is not a table")
            for other, c in table.items():
                if other not in _get(data, "dataline") or other == name:
                    raise ModelError(f"params: dataline.{name}.c_datalines names {other}, no other data line")
                if not isinstance(c, (int, float)) or not math.isfinite(c) or c < 0:
                    raise ModelError(f"params: dataline.{name}.c_datalines.{other} = {c!r}")
            self.dataline_datalines[name] = {other: float(c) for other, c in table.items()}
        # each data line's extracted capacitance to the replica's data line and bitline, which fall in every read
        self.dataline_rdl = {name: float(entry.get("c_rdl", 0.0)) for name, entry in _get(data, "dataline").items()}
        self.dataline_rbl = {name: float(entry.get("c_rbl", 0.0)) for name, entry in _get(data, "dataline").items()}
        nets = _get(data, "coupling").get("nets", {})
        self.coupling = {name: float(value) for name, value in nets.items()}
        # each bitline's share of its capacitance to its precharge gate and to a contacted cell's wordline
        self.share_pcb = {name: float(v) for name, v in _get(data, "coupling").get("pcb", {}).items()}
        self.share_wl = {name: float(v) for name, v in _get(data, "coupling").get("wl", {}).items()}
        self.a_bl = float(_get(data, "coupling.bl"))
        self.a_dl = float(_get(data, "coupling.dl"))
        self.n_bits = len([name for name in self.datalines if name.startswith("DL")])
        # the detector's trip point (a copy of the sense inverter), and each bit's own sense inverter
        self.trip = Grid([self.rails], _get(data, "trip.v"), "trip.v")
        per_bit = _get(data, "trip.bits")
        if not isinstance(per_bit, list) or len(per_bit) != self.n_bits:
            raise ModelError(f"params: trip.bits holds {len(per_bit) if isinstance(per_bit, list) else 'no'} "
                             f"tables, one for each of {self.n_bits} data lines expected")
        for bit, row in enumerate(per_bit):
            for key in ("v", "vn", "vp"):
                if not isinstance(row, dict) or key not in row:
                    raise ModelError(f"params: no trip.bits[{bit}].{key}")
        rows = per_bit if len(per_bit) > 1 else per_bit * 2       # a grid needs two points on each axis
        index = np.arange(len(rows))
        self.trip_bits = Grid([index, self.rails], [row["v"] for row in rows], "trip.bits.v")
        self.trip_n_bits = Grid([index, self.dvt, self.rails], [row["vn"] for row in rows], "trip.bits.vn")
        self.trip_p_bits = Grid([index, self.dvt, self.rails], [row["vp"] for row in rows], "trip.bits.vp")
        self.sigma_n = float(_get(data, "trip.sigma_n"))
        self.sigma_p = float(_get(data, "trip.sigma_p"))
        # each bit's input devices' own sigma (bit 0's where a table gives none)
        self.sigma_n_bits = np.array([float(row.get("sigma_n", self.sigma_n)) for row in rows])
        self.sigma_p_bits = np.array([float(row.get("sigma_p", self.sigma_p)) for row in rows])
        for value in np.concatenate((self.sigma_n_bits, self.sigma_p_bits)):
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"params: a sense input's sigma of {value}")
        self.t_rwl = Grid([self.rails], _get(data, "sae.t_rwl"), "sae.t_rwl")
        self.t_sae = Grid([self.rails], _get(data, "sae.t_sae"), "sae.t_sae")
        self.t_pdb = Grid([self.rails], _get(data, "sae.t_pdb"), "sae.t_pdb")
        self.width = Grid([self.rails], _get(data, "sae.width"), "sae.width")
        self.kick = Grid([self.rails], _get(data, "sae.kick"), "sae.kick")
        sae = _get(data, "sae")
        bits = self.n_bits
        # each data line's own kick at SAE, and its step at the precharge's release, by bit and rail
        kicks = [[row[b] for row in sae["kick_lines"]] if "kick_lines" in sae else list(sae["kick"]) for b in range(bits)]
        releases = [[row[b] for row in sae["release_lines"]] if "release_lines" in sae else [0.0] * len(self.rails)
                    for b in range(bits)]
        bit_axis = np.arange(max(2, bits))
        self.kick_bits = Grid([bit_axis, self.rails], kicks if bits > 1 else kicks * 2, "sae.kick_lines")
        self.release_bits = Grid([bit_axis, self.rails], releases if bits > 1 else releases * 2, "sae.release_lines")
        # the data wordline's and RWL's edges, as a fraction of the rail against time from RWL's rise
        self.wl_shape = self.rwl_shape = None
        if "wl_shape" in sae:
            self.wl_shape = Grid([self.rails, sae["shape_t"]], sae["wl_shape"], "sae.wl_shape")
            self.rwl_shape = Grid([self.rails, sae["shape_t"]], sae["rwl_shape"], "sae.rwl_shape")
        # the selected Y's sag as falling bitlines and data lines pull on the mux gates
        self.y_sag = Grid([self.rails, sae["shape_t"]], sae["y_sag"], "sae.y_sag") if "y_sag" in sae else None
        self.replica_cells = int(_get(data, "replica.n_cells"))
        self.replica_mux = int(_get(data, "replica.n_mux"))
        replica = _get(data, "replica")
        # the replica's precharge devices: on RBL, and on RDL (each the data lines' size)
        self.replica_pre = (int(replica.get("n_pre_rbl", 1)), int(replica.get("n_pre_rdl", 1)))
        self.c_rbl = Grid([self.v], _get(data, "replica.c_rbl"), "replica.c_rbl")
        self.c_rdl = Grid([self.v], _get(data, "replica.c_rdl"), "replica.c_rdl")
        for name, value in (("cell.sigma_vt", self.sigma_cell), ("trip.sigma_n", self.sigma_n),
                            ("trip.sigma_p", self.sigma_p), ("coupling.bl", self.a_bl), ("coupling.dl", self.a_dl)):
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"params: {name} = {value}")
        self.t_logic = self._logic_delays()

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(open(path).read())
        except (OSError, ValueError) as error:
            raise ModelError(f"params: {path}: {error}") from error
        return cls(data)

    def trip_point(self, rail, x_n=0.0, x_p=0.0, bit=0):
        """Bit's sense inverter's trip point at the rail, with its input devices' thresholds
        shifted by x sigma each."""
        bit = np.asarray(bit, dtype=float)
        index = np.asarray(bit, dtype=int)
        base = self.trip_bits(bit, rail)
        return (base + self.trip_n_bits(bit, x_n * self.sigma_n_bits[index], rail) - base
                + self.trip_p_bits(bit, x_p * self.sigma_p_bits[index], rail) - base)

    def _logic_delays(self):
        """What SAE takes after the replica's crossing, at each static rail (block run less model)."""
        # one batch, a static rail each
        still = Ripple(0.0, 1e8, np.zeros(len(self.rails)))
        crossing = replica_crossing(self, still, still.phase, self.vdd - self.rails)
        delays = [float(self.t_sae(rail)) - float(c) + float(self.t_rwl(rail)) for rail, c in zip(self.rails, crossing)]
        return Grid([self.rails], delays, "t_logic")


class Ripple:
    """100 mV square ripple with 1 ns edges, in antiphase on the rails; the edges take at most
    half a period, so at the top of the band it becomes a triangle."""

    def __init__(self, amplitude, frequency, phase):
        # frequency is one number, or one per phase, so that a batch may span the band
        self.amplitude = amplitude
        self.phase = np.asarray(phase, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        self.period = float(1.0 / frequency) if frequency.ndim == 0 else 1.0 / frequency
        self.edge = np.minimum(EDGE, self.period / 2)

    def frequencies(self):
        """One frequency per phase."""
        return np.broadcast_to(1.0 / np.asarray(self.period, dtype=float), self.phase.shape).copy()

    def take(self, columns):
        """The ripple of the given columns of the batch, in that order."""
        columns = np.asarray(columns, dtype=int)
        return Ripple(self.amplitude, self.frequencies()[columns], self.phase[columns])

    def r(self, t):
        u = np.mod(t / self.period + self.phase, 1.0) * self.period
        a, e, half = self.amplitude, self.edge, self.period / 2
        return np.where(u < e, -a + 2 * a * u / e,
               np.where(u < half, a,
               np.where(u < half + e, a - 2 * a * (u - half) / e, -a)))

    def slope(self, t):
        u = np.mod(t / self.period + self.phase, 1.0) * self.period
        a, e, half = self.amplitude, self.edge, self.period / 2
        return np.where(u < e, 2 * a / e, np.where(u < half, 0.0, np.where(u < half + e, -2 * a / e, 0.0)))


def rail_at(params, ripple, t, offset=0.0):
    return params.vdd - offset + 2 * ripple.r(t)


def select_line(params, ripple, offset=0.0):
    """The selected Y against time: the rail, less its sag in the block run at the rail of CLK's
    rise, from RWL's rise there; None when the block runs give no sag (Y at the rail)."""
    if params.y_sag is None:
        return None
    rail0 = rail_at(params, ripple, 0.0, offset)
    t_rwl = params.t_rwl(rail0)

    def gate(t):
        return rail_at(params, ripple, t, offset) + params.y_sag(rail0, t - t_rwl)
    return gate


def wordline(params, ripple, shape, offset=0.0):
    """A wordline's voltage against time: its edge from the block run at the rail of CLK's rise,
    from RWL's rise there, scaled by the rail of each instant; None when the block runs give no
    edge, and the cell then switches on as a step at RWL's rise."""
    if shape is None:
        return None
    rail0 = rail_at(params, ripple, 0.0, offset)
    t_rwl = params.t_rwl(rail0)

    def gate(t):
        return rail_at(params, ripple, t, offset) * shape(rail0, t - t_rwl)
    return gate


def _pair(params, ripple, t_hold, t_wl, t_end, cells, x_cell, n_off, n_mux, c_bl, c_dl, a_bl, a_dl,
          unselected, kick_at=None, watch=None, offset=0.0, c_dl_sensing=None, kick=None, release=None,
          aggressor=None, aggressor_dl=None, gate=None, c_own=0.0, bl_start=None, y_gate=None,
          bl_release=0.0, c_wl=0.0, pre=(1, 1), stop=True):
    """Integrate one bitline and its data line (Heun's rule) from PRECHARGED before CLK's rise to
    t_end, for a batch of columns (ripple phases, and with arrays, lines: cells, x_cell, n_off,
    a_bl, a_dl, c_own, bl_release and c_wl may each be one number or one per column, and c_bl,
    c_dl, kick and release functions that give one value per column). Until t_hold (PDB's rise)
    the precharge devices, pre = (on the bitline, on the data line) of them, drive each line
    from the rail with their on-current; after it the data line's is off. Both start at the
    rail. Returns the times, the data line, with watch = trip function the first time the data
    line falls through it (and with stop, the run ends once every column has), and the bitline.
    aggressor(t) is the current that falling neighbours couple into the bitline, aggressor_dl(t)
    into the data line; gate(t) the cells' wordline (without it, the gate steps to the rail at
    t_wl); c_own the capacitance from the bitline to its own data line, through which a falling
    bitline pulls its data line before the mux conducts. With bl_start the bitline is not
    precharged: it floats from that level (an unselected bitline), and only the data line is
    driven. y_gate(t) is the mux's gate (the rail without it). bl_release is the bitline's share
    of its capacitance to its precharge gate, which steps it up by that share of the rail as the
    precharge ends; c_wl the capacitance from the cells' wordline to the bitline, through which
    the wordline's rise lifts it."""
    t0 = -PRECHARGED
    n = int(math.ceil((t_end - t0) / STEP))
    times = t0 + STEP * np.arange(n + 1)
    width = len(ripple.phase)
    dl = rail_at(params, ripple, t0, offset) * np.ones(width)
    bl = dl.copy() if bl_start is None else np.asarray(bl_start, dtype=float) * np.ones(width)
    out = np.empty((n + 1, width))
    out[0] = dl
    out_bl = np.empty((n + 1, width))
    out_bl[0] = bl
    crossed = np.full(width, np.nan)
    kicked = np.zeros(width, dtype=bool)
    released = np.zeros(width, dtype=bool)
    kick = kick or params.kick
    cells = np.asarray(cells, dtype=float)
    c_wl = np.asarray(c_wl, dtype=float)
    bl_release = np.asarray(bl_release, dtype=float)
    any_cells = bool(np.any(cells))
    lifted = gate is not None and bool(np.any(c_wl))
    pre_bl, pre_dl = pre
    # the spans over which a term can act in any column: the precharge until the last PDB rise,
    # the off precharge from the first, the sensing load from the first SAE
    hold_last, hold_first = float(np.max(t_hold)), float(np.min(t_hold))
    sensing_from = float(np.min(kick_at)) if kick_at is not None else math.inf
    # the unselected mux devices, gate and bitline at VSS, against the data line alone
    mux_idle = params.mux.values[0, 0, :]

    def slope(t, bl, dl):
        rail = rail_at(params, ripple, t, offset)
        dr = ripple.slope(t)
        held = t < t_hold
        on = t >= t_wl
        i_off = params.cell_off(rail, bl)
        if gate is not None:
            i_cell = cells * params.cell(x_cell * params.sigma_cell, gate(t), bl) if any_cells else 0.0
        else:
            i_cell = cells * params.cell(x_cell * params.sigma_cell, rail, bl) if any_cells else 0.0
            i_cell = np.where(on, i_cell, cells * i_off)
        i_mux = n_mux * params.mux(rail if y_gate is None else y_gate(t), bl, dl)
        i_bl = -i_cell - n_off * i_off - i_mux
        if bl_start is None and t < hold_last:
            i_bl = i_bl + np.where(held, pre_bl * params.pre_bl_on(rail, bl), 0.0)
        if lifted:
            i_bl = i_bl + c_wl * (gate(t + STEP / 2) - gate(t - STEP / 2)) / STEP
        if aggressor is not None:
            i_bl = i_bl + aggressor(t)
        if t < hold_first:
            i_dl = i_mux + pre_dl * params.pre_on(rail, dl)
        elif t >= hold_last:
            i_dl = i_mux + params.pre_off(rail, dl)
        else:
            i_dl = i_mux + np.where(held, pre_dl * params.pre_on(rail, dl), params.pre_off(rail, dl))
        if unselected:
            i_dl = i_dl + unselected * np.interp(dl, params.v, mux_idle)
        if aggressor_dl is not None:
            i_dl = i_dl + aggressor_dl(t)
        c = c_dl(dl)
        if c_dl_sensing is not None and t >= sensing_from:
            c = np.where(t >= kick_at, c_dl_sensing(dl), c)
        s_bl = 2 * a_bl * dr + i_bl / c_bl(bl)
        s_dl = 2 * a_dl * dr + (i_dl + c_own * (s_bl - 2 * a_bl * dr)) / c
        return s_bl, s_dl

    for k in range(n):
        t = times[k]
        k1b, k1d = slope(t, bl, dl)
        k2b, k2d = slope(t + STEP, bl + STEP * k1b, dl + STEP * k1d)
        bl = bl + STEP * (k1b + k2b) / 2
        dl = dl + STEP * (k1d + k2d) / 2
        if release is not None or np.any(bl_release):
            due = (~released) & (times[k + 1] >= t_hold)
            if np.any(due):
                rail = rail_at(params, ripple, times[k + 1], offset)
                if release is not None:
                    dl = np.where(due, dl + release(rail), dl)
                if bl_start is None:
                    bl = np.where(due, bl + bl_release * rail, bl)
                released |= due
        if kick_at is not None:
            # the kick lands one step after SAE's rise, so the window opens on the line as it was
            due = (~kicked) & (times[k + 1] >= kick_at + STEP)
            if np.any(due):
                dl = np.where(due, dl + kick(rail_at(params, ripple, times[k + 1], offset)), dl)
                kicked |= due
        out[k + 1] = dl
        out_bl[k + 1] = bl
        if watch is not None:
            below = np.isnan(crossed) & (dl < watch(rail_at(params, ripple, times[k + 1], offset)))
            crossed = np.where(below, times[k + 1], crossed)
            if stop and not np.any(np.isnan(crossed)):
                return times[:k + 2], out[:k + 2], crossed, out_bl[:k + 2]
    return times, out, crossed, out_bl


def _replica(params, ripple, t_end, offset=0.0, stop=True):
    t_pdb = params.t_pdb(rail_at(params, ripple, 0.0, offset))
    t_wl = params.t_rwl(rail_at(params, ripple, 0.0, offset))
    return _pair(params, ripple, t_pdb, t_wl, t_end,
                 params.replica_cells, 0.0, 0, params.replica_mux,
                 params.c_rbl, params.c_rdl, params.coupling.get("RBL", params.a_bl),
                 params.coupling.get("RDL", params.a_dl), 0,
                 watch=params.trip, offset=offset, stop=stop, pre=params.replica_pre,
                 gate=wordline(params, ripple, params.rwl_shape, offset))


def replica_crossing(params, ripple, phases, offset=0.0):
    """Time from CLK's rise at which RDL falls through the detector's trip point (a copy of the sense inverter)."""
    ripple = Ripple(ripple.amplitude, 1.0 / ripple.period, phases)
    t_pdb = params.t_pdb(rail_at(params, ripple, 0.0, offset))
    _, _, crossed, _ = _replica(params, ripple, float(np.max(t_pdb)) + 20 * NANO, offset)
    if np.any(np.isnan(crossed)):
        raise ModelError(f"{params.corner}: the replica data line never reaches the detector's trip point")
    return crossed


def replica_wave(params, ripple, t_end, offset=0.0):
    """RDL and RBL against time from before CLK's rise to t_end, for the ripple's batch of
    phases, and RDL's crossing of the detector's trip point: (times, RDL, RBL, crossing)."""
    times, rdl, crossed, rbl = _replica(params, ripple, t_end, offset, stop=False)
    return times, rdl, rbl, crossed


def neighbour_swing(params, bitline, ripple, t_end, crossing=None, selected=False, start=None):
    """A stored 0's bitline falling, for a batch of phases: (times, voltage). A selected one (the
    same column as the read, another bit) is precharged and feeds its data line through its mux;
    an unselected one floats from `start` (the rail by default) with its cell on the same wordline."""
    if selected:
        cases = [Case(bitline, 0, ())]
        result = _lines(params, cases, np.zeros(len(ripple.phase), dtype=int), ripple, t_end)
        return result["times"], result["bl"]
    line = params.bitlines[bitline]
    rail0 = rail_at(params, ripple, 0.0)
    name = f"DL{line['bit']}"
    start = rail0 if start is None else start
    times, _, _, bl = _pair(params, ripple, params.t_pdb(rail0), params.t_rwl(rail0), t_end,
                            1, 0.0, line["n_contacted"] - 1, 0, line["c"], params.datalines_idle[name],
                            params.coupling.get(bitline, params.a_bl), 0.0, 0,
                            gate=wordline(params, ripple, params.wl_shape), bl_start=start)
    return times, bl


def held(params, name, column):
    """Whether a bitline is held at VSS while `column` is read (a hold device on that column's Y)."""
    return column in params.bitlines[name]["held_by"]


def followers(params, bitline, aggressors=()):
    """The bitline's capacitance and its coupling to its own data line, with the floating bitlines
    of the other columns moving with it. Such a neighbour j, not driven, follows the bitline by
    c_j / C_j of its swing, so the bitline charges c_j (1 - c_j / C_j) through that coupling, and
    the data line sees the neighbour's share of the swing through its own coupling to j:

        C_BL,eff(v) = C_BL(v) - sum_j c_j^2 / C_j        c_own,eff = c_own + sum_j c_DL,j c_j / C_j

    with C_j at 0 V (a neighbour sits low). Bitlines of the read's own column are driven (their
    precharge, their cells), and so are the aggressors."""
    line = params.bitlines[bitline]
    to_dl = params.dataline_coupling.get(f"DL{line['bit']}", {})
    less, more = 0.0, 0.0
    for name, c in line.get("c_bitlines", {}).items():
        other = params.bitlines[name]
        if other["column"] == line["column"] or name in aggressors or held(params, name, line["column"]):
            continue
        share = c / float(other["c"](0.0))
        less += c * share
        more += to_dl.get(name, 0.0) * share
    c_line = line["c"]
    return (lambda v: c_line(v) - less), to_dl.get(bitline, 0.0) + more


def precharged_above(params, aggressor, victim, rail, victim_before=0.0):
    """The level of an unselected bitline left at the rail, after the read's own bitline beside
    it precharges from victim_before to the rail: it floats, so it rises by the share of its
    capacitance that couples to the victim."""
    line = params.bitlines[aggressor]
    c = line["c_bitlines"].get(victim, 0.0)
    return rail + c / line["c"](rail) * (rail - victim_before)


def coupling_to(params, bitline, other):
    """Extracted capacitance from another bitline to this bitline and to its data line."""
    line = params.bitlines[bitline]
    to_dl = params.dataline_coupling.get(f"DL{line['bit']}", {})
    return line["c_bitlines"].get(other, 0.0), to_dl.get(other, 0.0)


def dataline_coupling_to(params, bitline, other):
    """Extracted capacitance from another bit's data line (that of the bitline `other`, selected with
    this one) to this bitline and to its data line: the other data line falls when its bit holds
    a 0 in the word read."""
    line, far = params.bitlines[bitline], params.bitlines[other]
    if far["bit"] == line["bit"]:
        return 0.0, 0.0
    mine, theirs = f"DL{line['bit']}", f"DL{far['bit']}"
    return (params.dataline_coupling.get(theirs, {}).get(bitline, 0.0),
            params.dataline_datalines.get(mine, {}).get(theirs, 0.0))


def worst_neighbours(params, bitline):
    """The bitlines of the other column that couples most to this bitline and its data line."""
    line = params.bitlines[bitline]
    near = dict(line.get("c_bitlines", {}))
    for name, c in params.dataline_coupling.get(f"DL{line['bit']}", {}).items():
        near[name] = near.get(name, 0.0) + c
    by_column = {}
    for name, c in near.items():
        other = params.bitlines[name]
        if (name != bitline and other["column"] != line["column"] and other["n_contacted"] > 0 and c > COUPLED
                and not held(params, name, line["column"])):
            by_column.setdefault(other["column"], []).append((name, c))
    if not by_column:
        return []
    column = max(by_column, key=lambda k: (sum(c for _, c in by_column[k]), -k))
    return [name for name, _ in by_column[column]]


def moving_neighbours(params, bitline):
    """Every bitline that can fall while this one is read, and couples to it or to its data line
    by more than COUPLED: those of its own column in the other bits (selected with it, each
    falling when it holds a 0 in the row read) and those of other columns that no hold keeps at
    VSS. The replica's bitline and data line fall in every read, and are always taken."""
    line = params.bitlines[bitline]
    found = []
    for name, other in params.bitlines.items():
        if name == bitline or other["n_contacted"] == 0:
            continue
        if other["column"] != line["column"] and held(params, name, line["column"]):
            continue
        if sum(coupling_to(params, bitline, name)) > COUPLED:
            found.append(name)
        elif other["column"] == line["column"] and sum(dataline_coupling_to(params, bitline, name)) > COUPLED_DL:
            # selected with it: its data line falls beside this one's
            found.append(name)
    if any(params.bitlines[name]["column"] != line["column"] for name in found):
        # an unheld column: only the column read before can be left at the rail
        same = [name for name in found if params.bitlines[name]["column"] == line["column"]]
        found = same + worst_neighbours(params, bitline)
    return found


class Case:
    """One line read: a bitline, the state it stores, and the bitlines that fall beside it."""

    def __init__(self, bitline, state, aggressors):
        self.bitline, self.state, self.aggressors = bitline, int(state), list(aggressors)

    def __repr__(self):
        return f"Case({self.bitline}, {self.state}, {self.aggressors})"


def _column_tables(params, rows, which, name):
    """A function of v giving, for each column, the table of its case: rows[c] is case c's table on params.v."""
    rows = [np.asarray(row, dtype=float) for row in rows]
    if len(rows) == 1:
        rows = rows * 2
    grid = Grid([np.arange(len(rows)), params.v], rows, name)
    index = np.asarray(which, dtype=float)
    return lambda v: grid(index, v)


def _lines(params, cases, which, ripple, t_end, x=None, kick_at=None, currents=None):
    """Integrate the lines of several cases in one batch: column j reads cases[which[j]] under
    the ripple's column j, with threshold shifts x[:, j] (3 rows: cell, sense NMOS, sense PMOS).
    currents = (into bitlines, into data lines), arrays over (time, column), or None."""
    which = np.asarray(which, dtype=int)
    width = len(which)
    if x is None:
        x = np.zeros((3, width))
    rail0 = rail_at(params, ripple, 0.0)
    t_pdb = params.t_pdb(rail0)
    t_wl = params.t_rwl(rail0)
    lines = [params.bitlines[case.bitline] for case in cases]
    bits = np.array([line["bit"] for line in lines])[which]
    zero = np.array([case.state == 0 for case in cases])[which]
    # the other contacted cells, and the holds of this bitline, whose Ys are low in this read
    n_off = np.array([line["n_contacted"] - (1 if case.state == 0 else 0) + len(line["held_by"])
                      for case, line in zip(cases, lines)], dtype=float)[which]
    shapes = [followers(params, case.bitline, case.aggressors) for case in cases]
    c_bl = _column_tables(params, [c(params.v) for c, _ in shapes], which, "bitline c")
    c_own = np.array([own for _, own in shapes])[which]
    c_idle = _column_tables(params, [params.datalines_idle[f"DL{line['bit']}"](params.v) for line in lines],
                            which, "dataline c_idle")
    c_sense = _column_tables(params, [params.datalines[f"DL{line['bit']}"](params.v) for line in lines],
                             which, "dataline c")
    a_bl = np.array([params.coupling.get(case.bitline, params.a_bl) for case in cases])[which]
    a_dl = np.array([params.coupling.get(f"DL{line['bit']}", params.a_dl) for line in lines])[which]
    share_pcb = np.array([params.share_pcb.get(case.bitline, 0.0) for case in cases])[which]
    c_wl = np.array([params.share_wl.get(case.bitline, 0.0) * float(line["c"](params.vdd)) if case.state == 0 else 0.0
                     for case, line in zip(cases, lines)])[which]
    bit_index = bits.astype(float)

    def kick(rail):
        return params.kick_bits(bit_index, rail)

    def release(rail):
        return params.release_bits(bit_index, rail)

    aggressor = aggressor_dl = None
    if currents is not None:
        into_bl, into_dl = currents

        def aggressor(t):
            return into_bl[min(max(int(round((t + PRECHARGED) / STEP)), 0), len(into_bl) - 1)]

        def aggressor_dl(t):
            return into_dl[min(max(int(round((t + PRECHARGED) / STEP)), 0), len(into_dl) - 1)]
    times, dl, _, bl = _pair(params, ripple, t_pdb, t_wl, t_end, zero.astype(float), x[0], n_off, 1, c_bl, c_idle,
                             a_bl, a_dl, 3, kick_at=kick_at, c_dl_sensing=c_sense if kick_at is not None else None,
                             kick=kick, release=release, aggressor=aggressor, aggressor_dl=aggressor_dl,
                             gate=wordline(params, ripple, params.wl_shape), c_own=c_own,
                             y_gate=select_line(params, ripple), bl_release=share_pcb, c_wl=c_wl)
    return {"times": times, "dl": dl, "bl": bl, "bits": bits, "zero": zero, "t_wl": t_wl}


def _slopes(times, wave):
    return np.gradient(wave, times, axis=0)


def _coupled_currents(params, cases, which, ripple, t_end, rdl, rbl, times):
    """The currents that falling neighbours couple into each column's bitline and data line:
    the replica's bitline and data line (every read) and the case's aggressor bitlines, each
    falling as a stored 0 of its own read, all run in one batch."""
    which = np.asarray(which, dtype=int)
    d_rdl, d_rbl = _slopes(times, rdl), _slopes(times, rbl)
    lines = [params.bitlines[case.bitline] for case in cases]
    to_bl = np.zeros((2, len(which)))
    to_dl = np.zeros((2, len(which)))
    for k, (case, line) in enumerate(zip(cases, lines)):
        dl = f"DL{line['bit']}"
        columns = which == k
        to_bl[:, columns] = [[line["c_replica"].get("RDL", 0.0)], [line["c_replica"].get("RBL", 0.0)]]
        to_dl[:, columns] = [[params.dataline_rdl.get(dl, 0.0)], [params.dataline_rbl.get(dl, 0.0)]]
    into_bl = to_bl[0] * d_rdl + to_bl[1] * d_rbl
    into_dl = to_dl[0] * d_rdl + to_dl[1] * d_rbl
    # the aggressor bitlines: selected ones (the read's own column) in one batch, a column each
    selected, unselected = [], []
    for j, k in enumerate(which):
        case = cases[k]
        column = params.bitlines[case.bitline]["column"]
        for name in case.aggressors:
            if held(params, name, column):
                continue
            (selected if params.bitlines[name]["column"] == column else unselected).append((j, name))
    if selected:
        names = sorted({name for _, name in selected})
        runs = [Case(name, 0, ()) for name in names]
        columns = np.array([j for j, _ in selected])
        swing = _lines(params, runs, [names.index(name) for _, name in selected], ripple.take(columns), t_end)
        slope = _slopes(swing["times"], swing["bl"])
        # and its data line, which falls behind its mux
        slope_dl = _slopes(swing["times"], swing["dl"])
        rows = min(len(slope), len(times))
        for m, (j, name) in enumerate(selected):
            c_bl, c_dl = coupling_to(params, cases[which[j]].bitline, name)
            d_bl, d_dl = dataline_coupling_to(params, cases[which[j]].bitline, name)
            into_bl[:rows, j] += c_bl * slope[:rows, m] + d_bl * slope_dl[:rows, m]
            into_dl[:rows, j] += c_dl * slope[:rows, m] + d_dl * slope_dl[:rows, m]
    for j, name in unselected:
        # an unselected bitline that no hold keeps: left at the rail by the read before, and
        # lifted as this bitline precharged from 0 V
        case = cases[which[j]]
        single = ripple.take([j])
        level = precharged_above(params, name, case.bitline, rail_at(params, single, 0.0))
        at, av = neighbour_swing(params, name, single, t_end, selected=False, start=level)
        slope = _slopes(at, av)[:, 0]
        rows = min(len(slope), len(times))
        c_bl, c_dl = coupling_to(params, case.bitline, name)
        into_bl[:rows, j] += c_bl * slope[:rows]
        into_dl[:rows, j] += c_dl * slope[:rows]
    return into_bl, into_dl


def read_many(params, cases, which, ripple, x=None, sense_times=None):
    """Reads of several cases in one batch: column j reads cases[which[j]] (a Case) under column
    j of the ripple, with threshold shifts x[:, j] in sigma (cell, sense NMOS, sense PMOS).

    Returns the margin at SAE (the worst within its pulse) of each column, and with sense_times
    (s after the wordline's rise) the margin at each of those instants too."""
    which = np.asarray(which, dtype=int)
    width = len(which)
    if width != len(ripple.phase):
        raise ModelError(f"{width} columns of cases against {len(ripple.phase)} ripple phases")
    if x is None:
        x = np.zeros((3, width))
    x = np.asarray(x, dtype=float) * np.ones((3, width))
    # the replica depends on the ripple alone: run it once for each frequency and phase in the batch
    pairs = np.stack([ripple.frequencies(), ripple.phase], axis=1)
    _, first, inverse = np.unique(pairs, axis=0, return_index=True, return_inverse=True)
    inverse = np.asarray(inverse).reshape(-1)
    distinct = ripple.take(first)
    crossed = replica_crossing(params, distinct, distinct.phase)
    crossing = crossed[inverse]
    t_sae = crossing + params.t_logic(rail_at(params, ripple, crossing))
    width_sae = params.width(rail_at(params, ripple, t_sae))
    t_wl = params.t_rwl(rail_at(params, ripple, 0.0))
    t_end = float(np.max(t_sae + width_sae))
    if sense_times is not None:
        t_end = max(t_end, float(np.max(t_wl)) + max(sense_times))
    t_end += 4 * STEP
    times, rdl, rbl, _ = replica_wave(params, distinct, t_end)
    rdl, rbl = rdl[:, inverse], rbl[:, inverse]
    currents = _coupled_currents(params, cases, which, ripple, t_end, rdl, rbl, times)
    result = _lines(params, cases, which, ripple, t_end, x, kick_at=t_sae, currents=currents)
    times, dl = result["times"], result["dl"]
    rails = rail_at(params, ripple, times[:, None])
    trip = params.trip_point(rails, x[1], x[2], result["bits"])
    gap = np.where(result["zero"], trip - dl, dl - trip)
    window = (times[:, None] >= t_sae) & (times[:, None] <= t_sae + width_sae)
    margin = np.where(window, gap, np.inf).min(axis=0)
    result.update(margin=margin, t_sae=t_sae, t_wl=t_wl, trip=trip, rdl=rdl, rbl=rbl)
    if sense_times is not None:
        result["at"] = np.array([[np.interp(t_wl[j] + s, times, gap[:, j]) for j in range(width)]
                                 for s in sense_times])
    return result


def read(params, bitline, state, ripple, x=(0.0, 0.0, 0.0), sense_times=None, aggressors=None):
    """One read of a bitline at CLK's rise (t = 0) for a batch of ripple phases.

    x = (cell, sense NMOS, sense PMOS) threshold shifts in sigma, each a number or one per
    phase. Returns the margin at SAE (the worst within its pulse), and with sense_times
    (s after the wordline's rise) the margin at each of those instants too. Aggressors are
    the bitlines that fall beside it; by default, for a stored 1, every moving neighbour."""
    if aggressors is None:
        aggressors = [] if state == 0 else moving_neighbours(params, bitline)
    count = len(ripple.phase)
    shifts = np.array([np.asarray(value, dtype=float) * np.ones(count) for value in x])
    return read_many(params, [Case(bitline, state, aggressors)], np.zeros(count, dtype=int), ripple,
                     shifts, sense_times)


def phases_for(frequency, before=3e-9, after=1e-9, step=0.25e-9, uniform=16):
    """Ripple phases for one frequency: uniform over the period, and each edge walked across
    the read (from 'before' ahead of CLK's rise to 'after' past it) in steps of 'step'."""
    period = 1.0 / frequency
    phases = list(np.arange(uniform) / uniform)
    for start in (0.0, 0.5):                 # the rising and the falling edge
        for offset in np.arange(-before, after + step / 2, step):
            # the edge starts at t = offset when (offset / period + phase) is start
            phases.append((start - offset / period) % 1.0)
    return np.unique(np.round(phases, 9))


def frequencies(points_per_decade=4):
    """10 MHz to 1 GHz, and the specification's 23 MHz."""
    grid = np.logspace(7, 9, 2 * points_per_decade + 1)
    return np.unique(np.concatenate((grid, [23e6])))


def worst(values):
    """The least value and where it is, over any array of margins."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise ModelError("no margin to judge, or a margin that is not a number")
    index = np.unravel_index(int(np.argmin(values)), values.shape)
    return float(values[index]), index


def columns(params):
    """The bitlines that bound each state: the most stored 0s on a bitline, for both states
    (the heaviest load, and the most off current under a stored 1)."""
    heaviest = max(params.bitlines, key=lambda name: (params.bitlines[name]["n_contacted"], name))
    ones = [name for name, line in params.bitlines.items() if line["n_contacted"] < 16]
    lone = max(ones, key=lambda name: (params.bitlines[name]["n_contacted"], name)) if ones else heaviest
    return {0: heaviest, 1: lone}


def _case(params, bitline, state):
    """A read of the bitline: a stored 1 with every moving neighbour falling beside it (a falling
    line only pulls the lines it couples to down), a stored 0 with none but the replica's."""
    return Case(bitline, state, moving_neighbours(params, bitline) if state == 1 else [])


def swept_cases(params):
    """Every bit's two bounding reads: its heaviest bitline holding a 0 (most contacted cells,
    the least margin at the still rail among equals) and its weakest stored 1 (the least margin
    at the still rail, its moving neighbours falling). Returns {(bit, state): Case}."""
    candidates = []
    for bit in range(params.n_bits):
        names = [name for name, line in params.bitlines.items() if line["bit"] == bit]
        zeros = [name for name in names if params.bitlines[name]["n_contacted"] > 0]
        ones = [name for name in names if params.bitlines[name]["n_contacted"] < 16]
        if not zeros or not ones:
            raise ModelError(f"bit {bit}: no bitline that stores a {0 if not zeros else 1}")
        most = max(params.bitlines[name]["n_contacted"] for name in zeros)
        candidates += [(bit, 0, _case(params, name, 0)) for name in zeros
                       if params.bitlines[name]["n_contacted"] == most]
        candidates += [(bit, 1, _case(params, name, 1)) for name in ones]
    still = Ripple(0.0, 1e8, np.zeros(len(candidates)))
    margins = read_many(params, [case for _, _, case in candidates], np.arange(len(candidates)), still)["margin"]
    picked = {}
    for (bit, state, case), margin in zip(candidates, margins):
        if (bit, state) not in picked or margin < picked[(bit, state)][0]:
            picked[(bit, state)] = (float(margin), case)
    return {key: case for key, (_, case) in sorted(picked.items())}


def _gradients(params, cases, ripple, x):
    """The margin's change per sigma of each device, for each case at its own ripple column
    and threshold shifts x[:, k]: one batch of four reads a case (as is, then one sigma more
    on each device in turn)."""
    count = len(cases)
    which = np.repeat(np.arange(count), 4)
    shifts = np.repeat(np.asarray(x, dtype=float), 4, axis=1)
    for axis in range(3):
        shifts[axis, axis + 1::4] += 1.0
    margins = read_many(params, cases, which, ripple.take(np.repeat(np.arange(count), 4)), shifts)["margin"]
    margins = margins.reshape(count, 4)
    return margins[:, 1:] - margins[:, :1]


def _unit(gradient, where):
    norm = float(np.linalg.norm(gradient))
    if norm == 0:
        raise ModelError(f"{where}: the margin does not move with any device")
    return -np.asarray(gradient) / norm


def direction(params, bitline, state):
    """Unit direction, in (cell, sense NMOS, sense PMOS) sigma space, of the steepest fall of
    the margin, at the corner's own supply without ripple."""
    still = Ripple(0.0, 1e8, np.zeros(1))
    case = Case(bitline, state, [] if state == 0 else moving_neighbours(params, bitline))
    return _unit(_gradients(params, [case], still, np.zeros((3, 1)))[0], f"{params.corner}: a stored {state}")


def margin_4p5sigma(params, state, ripple, unit, bitline=None):
    """The margin with the devices shifted 4.5 sigma along unit, for a batch of phases."""
    bitline = bitline or columns(params)[state]
    x = tuple(SIGMAS * unit[axis] * np.ones(len(ripple.phase)) for axis in range(3))
    return read(params, bitline, state, ripple, x)["margin"]


def _band(freqs, phases_of):
    spans, batch_f, batch_p = [], [], []
    for frequency in freqs:
        phases = list(phases_of(frequency))
        spans.append((len(batch_p), len(batch_p) + len(phases)))
        batch_f += [float(frequency)] * len(phases)
        batch_p += phases
    if not batch_p:
        raise ModelError("no ripple frequency or phase to sweep")
    return Ripple(AMPLITUDE, np.array(batch_f), np.array(batch_p)), spans


def _evaluate(params, cases, ripple, picks, shifts):
    """Margins of each case k over the columns picks[k] of the ripple, at shifts[k] (3 numbers
    in sigma); one batch. Returns one array a case."""
    which = np.concatenate([np.full(len(p), k) for k, p in enumerate(picks)])
    columns = np.concatenate([np.asarray(p, dtype=int) for p in picks])
    x = np.concatenate([np.outer(np.asarray(s, dtype=float), np.ones(len(p))) for s, p in zip(shifts, picks)], axis=1)
    margins = read_many(params, cases, which, ripple.take(columns), x)["margin"]
    out, start = [], 0
    for p in picks:
        out.append(margins[start:start + len(p)])
        start += len(p)
    return out


def sweep(params, freqs=None, phases_of=phases_for, worst_frequencies=2, iterations=3, cases=None):
    """Every bit's and state's 4.5-sigma margin over ripple frequency and phase, and the least of
    each state.

    The shift direction starts as the steepest fall at the corner's own supply. The whole band is
    read with it, all cases in one batch; then, at each case's worst frequency and phase, the
    steepest fall is taken again, at the shifted devices, and the case's worst frequencies are
    read with the new direction, until the worst point stops moving or after `iterations`. Each
    device alone at 4.5 sigma (its worse sign there) is read at the same frequencies, and the
    least of every point read is kept."""
    freqs = frequencies() if freqs is None else np.asarray(freqs, dtype=float)
    ripple, spans = _band(freqs, phases_of)
    cases = cases or swept_cases(params)
    keys = list(cases)
    runs = [cases[key] for key in keys]
    count = len(runs)
    # the first direction: the steepest fall at the still supply
    still = Ripple(0.0, 1e8, np.zeros(count))
    units = [_unit(g, f"{params.corner}: {key}") for g, key in
             zip(_gradients(params, runs, still, np.zeros((3, count))), keys)]
    every = np.arange(len(ripple.phase))
    band = _evaluate(params, runs, ripple, [every] * count, [SIGMAS * u for u in units])
    found = []
    for k in range(count):
        rows = []
        for frequency, (first, last) in zip(freqs, spans):
            value, (j,) = worst(band[k][first:last])
            rows.append((value, float(frequency), float(ripple.phase[first + j]), first + j))
        value, (i,) = worst([row[0] for row in rows])
        # the case's worst frequencies, where the direction is iterated
        order = sorted(range(len(rows)), key=lambda r: rows[r][0])[:worst_frequencies]
        near = np.concatenate([np.arange(*spans[r]) for r in order])
        found.append({"margin": value, "at": rows[i][3], "unit": units[k], "best_unit": units[k],
                      "by_frequency": rows, "near": near,
                      "points": [(value, "direction at the still supply", units[k].tolist(), rows[i][3])]})
    # the iterate: a direction and the worst point read with it; the least point is kept apart
    for entry in found:
        entry["best_at"] = entry["at"]
    moving = list(range(count))
    for _ in range(iterations):
        if not moving:
            break
        ats = [found[k]["at"] for k in moving]
        x = np.array([SIGMAS * found[k]["unit"] for k in moving]).T
        gradients = _gradients(params, [runs[k] for k in moving], ripple.take(ats), x)
        new = [_unit(g, f"{params.corner}: {keys[k]}") for g, k in zip(gradients, moving)]
        margins = _evaluate(params, [runs[k] for k in moving], ripple, [found[k]["near"] for k in moving],
                            [SIGMAS * u for u in new])
        still_moving = []
        for k, unit, values in zip(moving, new, margins):
            value, (j,) = worst(values)
            at = int(found[k]["near"][j])
            entry = found[k]
            entry["points"].append((value, "direction at the worst ripple", unit.tolist(), at))
            if value < entry["margin"]:
                entry.update(margin=value, best_unit=unit, best_at=at)
            # the point stops moving when the new direction finds the same worst instant
            moved = at != entry["at"] or float(np.dot(unit, entry["unit"])) < 0.999
            entry.update(unit=unit, at=at)
            if moved:
                still_moving.append(k)
        moving = still_moving
    # each device alone at 4.5 sigma, with the sign that lowers the margin at the worst point,
    # over the phases of the worst frequency
    ats = [found[k]["best_at"] for k in range(count)]
    x = np.array([SIGMAS * found[k]["best_unit"] for k in range(count)]).T
    gradients = _gradients(params, runs, ripple.take(ats), x)
    span_of = np.concatenate([np.full(last - first, n) for n, (first, last) in enumerate(spans)])
    for entry in found:
        entry["worst_frequency"] = np.arange(*spans[span_of[entry["best_at"]]])
    axes, picks, owners = [], [], []
    for k in range(count):
        for axis in range(3):
            shift = np.zeros(3)
            shift[axis] = -SIGMAS if gradients[k][axis] > 0 else SIGMAS
            axes.append(shift)
            picks.append(found[k]["worst_frequency"])
            owners.append(k)
    margins = _evaluate(params, [runs[k] for k in owners], ripple, picks, axes)
    for k, shift, values in zip(owners, axes, margins):
        value, (j,) = worst(values)
        at = int(found[k]["worst_frequency"][j])
        found[k]["points"].append((value, "one device alone", (shift / SIGMAS).tolist(), at))
        if value < found[k]["margin"]:
            found[k].update(margin=value, best_unit=shift / SIGMAS, best_at=at)
    frequencies_of = ripple.frequencies()
    result = {"cases": {}}
    for key, entry, case in zip(keys, found, runs):
        at = entry["best_at"]
        result["cases"][key] = {
            "margin": entry["margin"], "bitline": case.bitline, "aggressors": case.aggressors,
            "frequency": float(frequencies_of[at]), "phase": float(ripple.phase[at]),
            "direction": [float(u) for u in entry["best_unit"]],
            "by_frequency": [row[:3] for row in entry["by_frequency"]],
            "points": [(p[0], p[1], p[2], float(frequencies_of[p[3]]), float(ripple.phase[p[3]]))
                       for p in entry["points"]]}
    for state in (0, 1):
        # the least of each state swept
        mine = [(value["margin"], key) for key, value in result["cases"].items() if key[1] == state]
        if not mine:
            continue
        margin, key = min(mine)
        result[state] = dict(result["cases"][key], bit=key[0])
    return result
