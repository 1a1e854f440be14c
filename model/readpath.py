"""The read path of aarom as equations, on parameters from block runs at one corner.

Every voltage is taken against the macro's VSS, which moves with the ripple. With
the ripple r(t) on each rail in antiphase (VDD = vdd + r, VSS = -r), the rail is

    rail(t) = vdd + 2 r(t)

Precharge holds a bitline and its data line at the rail until PDB rises. As it ends, each
steps up by its share of capacitance to its precharge gate times the rail (the data line's
step measured at the port in a block run, the bitline's share in an ac block run); from then
on, for the selected bitline BL and data line DL of one bit,

    C_BL(BL) dBL/dt = 2 a_bl C_BL dr/dt - I_cell(WL, BL; dVt) - n_off I_off(BL) - I_mux(Y; BL, DL) + i_agg
                      + c_WL dWL/dt
    C_DL(DL) dDL/dt = 2 a_dl C_DL dr/dt + I_mux(Y; BL, DL) - 3 I_mux(0; 0, DL) + I_pre(rail, DL)
                      + c_own (dBL/dt - 2 a_bl dr/dt) + i_agg,DL

where I_cell is the selected cell's current (a stored 0 only) at its wordline's voltage WL(t),
the row decoder's edge measured in a block run and scaled by the rail; n_off the other stored
0s and the bitline's hold devices, all with their gates at 0; I_mux the selected mux device
from bitline to data line with its gate on the selected Y(t), which sags below the rail as the
bitlines and data lines fall under it (measured in a block run); 3 I_mux(0; 0, DL) the three
unselected mux devices towards bitlines that sit discharged; I_pre the data-line precharge
PMOS's off current; a the share of a node's capacitance to VDD; c_own the bitline's extracted
capacitance to its own data line, through which a falling bitline pulls its data line before
the mux conducts; c_WL the capacitance from a stored 0's wordline to its bitline (the cell's
gate over its drain), which lifts the bitline as the wordline rises; and i_agg the current that bitlines falling in the same read couple in
(c_ij dV_j/dt). A bitline of another column that no hold keeps at VSS may float: left at the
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

with the trip point that of the enabled sense inverter at the rail of that instant.
Mismatch shifts the selected cell's threshold and the sense inverter's NMOS and
PMOS input devices' thresholds; the 4.5-sigma point is found at the shifted
devices along the direction in which the margin falls fastest (first order),
then evaluated there in full.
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
        self.bitlines = {}
        for line in _get(data, "bitline"):
            self.bitlines[line["name"]] = {
                "bit": int(line["bit"]), "column": int(line["column"]),
                "n_contacted": int(line["n_contacted"]),
                "held_by": [int(c) for c in line.get("held_by", [])],
                "c_bitlines": {name: float(c) for name, c in line.get("c_bitlines", {}).items()},
                "c": Grid([self.v], line["c"], f"bitline {line['name']} c")}
        self.datalines = {name: Grid([self.v], _get(data, f"dataline.{name}.c"), f"dataline {name} c")
                          for name in _get(data, "dataline")}
        # before SAE the sense inverter is off, and its input carries less capacitance
        self.dataline_coupling = {name: {bl: float(c) for bl, c in entry.get("c_bitlines", {}).items()}
                                  for name, entry in _get(data, "dataline").items()}
        self.datalines_idle = {name: Grid([self.v], entry.get("c_idle", entry["c"]), f"dataline {name} c_idle")
                               for name, entry in _get(data, "dataline").items()}
        self.dataline_rdl = {name: float(entry.get("c_rdl", 0.0)) for name, entry in _get(data, "dataline").items()}
        nets = _get(data, "coupling").get("nets", {})
        self.coupling = {name: float(value) for name, value in nets.items()}
        # each bitline's share of its capacitance to its precharge gate and to a contacted cell's wordline
        self.share_pcb = {name: float(v) for name, v in _get(data, "coupling").get("pcb", {}).items()}
        self.share_wl = {name: float(v) for name, v in _get(data, "coupling").get("wl", {}).items()}
        self.a_bl = float(_get(data, "coupling.bl"))
        self.a_dl = float(_get(data, "coupling.dl"))
        self.trip = Grid([self.rails], _get(data, "trip.v"), "trip.v")
        self.trip_n = Grid([self.dvt, self.rails], _get(data, "trip.vn"), "trip.vn")
        self.trip_p = Grid([self.dvt, self.rails], _get(data, "trip.vp"), "trip.vp")
        self.sigma_n = float(_get(data, "trip.sigma_n"))
        self.sigma_p = float(_get(data, "trip.sigma_p"))
        self.t_rwl = Grid([self.rails], _get(data, "sae.t_rwl"), "sae.t_rwl")
        self.t_sae = Grid([self.rails], _get(data, "sae.t_sae"), "sae.t_sae")
        self.t_pdb = Grid([self.rails], _get(data, "sae.t_pdb"), "sae.t_pdb")
        self.width = Grid([self.rails], _get(data, "sae.width"), "sae.width")
        self.kick = Grid([self.rails], _get(data, "sae.kick"), "sae.kick")
        sae = _get(data, "sae")
        bits = len([name for name in self.datalines if name.startswith("DL")])
        # each data line's own kick at SAE, and its step at the precharge's release
        self.kick_bit = [Grid([self.rails], [row[b] for row in sae["kick_lines"]], f"sae.kick_lines bit {b}")
                         if "kick_lines" in sae else self.kick for b in range(bits)]
        zero = Grid([self.rails], [0.0] * len(self.rails), "no release")
        self.release_bit = [Grid([self.rails], [row[b] for row in sae["release_lines"]], f"sae.release_lines bit {b}")
                            if "release_lines" in sae else zero for b in range(bits)]
        # the data wordline's and RWL's edges, as a fraction of the rail against time from RWL's rise
        self.wl_shape = self.rwl_shape = None
        if "wl_shape" in sae:
            self.wl_shape = Grid([self.rails, sae["shape_t"]], sae["wl_shape"], "sae.wl_shape")
            self.rwl_shape = Grid([self.rails, sae["shape_t"]], sae["rwl_shape"], "sae.rwl_shape")
        # the selected Y's sag as falling bitlines and data lines pull on the mux gates
        self.y_sag = Grid([self.rails, sae["shape_t"]], sae["y_sag"], "sae.y_sag") if "y_sag" in sae else None
        self.replica_cells = int(_get(data, "replica.n_cells"))
        self.replica_mux = int(_get(data, "replica.n_mux"))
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

    def trip_point(self, rail, x_n=0.0, x_p=0.0):
        """Trip point at the rail, with the input devices' thresholds shifted by x sigma each."""
        base = self.trip(rail)
        return (base + self.trip_n(x_n * self.sigma_n, rail) - base
                + self.trip_p(x_p * self.sigma_p, rail) - base)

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
          bl_release=0.0, c_wl=0.0):
    """Integrate one bitline and its data line (Heun's rule), both at the rail until t_hold (the
    precharge's end), to t_end, for a batch of phases. Returns the times and the data line; with
    watch = trip function, also the first time the data line falls through it, and the bitline.
    aggressor(t) is the current that falling neighbour bitlines couple into the bitline; gate(t)
    the cells' wordline (without it, the gate steps to the rail at t_wl); c_own the capacitance
    from the bitline to its own data line, through which a falling bitline pulls its data line
    before the mux conducts. With bl_start the bitline is not precharged: it floats from that
    level (an unselected bitline), and only the data line is held. y_gate(t) is the mux's gate
    (the rail without it). bl_release is the bitline's share of its capacitance to its precharge
    gate, which steps it up by that share of the rail as the precharge ends; c_wl the capacitance
    from the cells' wordline to the bitline, through which the wordline's rise lifts it."""
    t0 = float(np.min(t_hold)) - STEP
    n = int(math.ceil((t_end - t0) / STEP))
    times = t0 + STEP * np.arange(n + 1)
    dl = rail_at(params, ripple, t0, offset) * np.ones(len(ripple.phase))
    bl = dl.copy() if bl_start is None else np.asarray(bl_start, dtype=float) * np.ones(len(dl))
    out = np.empty((n + 1, len(bl)))
    out[0] = dl
    out_bl = np.empty((n + 1, len(bl)))
    out_bl[0] = bl
    crossed = np.full(len(bl), np.nan)
    kicked = np.zeros(len(bl), dtype=bool)
    released = np.zeros(len(bl), dtype=bool)
    kick = kick or params.kick

    def slope(t, bl, dl):
        rail = rail_at(params, ripple, t, offset)
        dr = ripple.slope(t)
        held = t < t_hold
        on = t >= t_wl
        i_off = params.cell_off(rail, bl)
        if gate is not None:
            i_cell = cells * params.cell(x_cell * params.sigma_cell, gate(t), bl) if cells else 0.0
        else:
            i_cell = cells * params.cell(x_cell * params.sigma_cell, rail, bl) if cells else 0.0
            i_cell = np.where(on, i_cell, cells * i_off)
        i_mux = n_mux * params.mux(rail if y_gate is None else y_gate(t), bl, dl)
        i_bl = -i_cell - n_off * i_off - i_mux
        if c_wl and gate is not None:
            i_bl = i_bl + c_wl * (gate(t + STEP / 2) - gate(t - STEP / 2)) / STEP
        if aggressor is not None:
            i_bl = i_bl + aggressor(t)
        i_dl = i_mux + params.pre_off(rail, dl)
        if unselected:
            i_dl = i_dl + unselected * params.mux(0.0, 0.0, dl)
        if aggressor_dl is not None:
            i_dl = i_dl + aggressor_dl(t)
        # precharge holds both nodes at the rail until it ends
        c = c_dl(dl)
        if c_dl_sensing is not None and kick_at is not None:
            c = np.where(t >= kick_at, c_dl_sensing(dl), c)
        s_bl = 2 * a_bl * dr + i_bl / c_bl(bl)
        if bl_start is None:
            s_bl = np.where(held, 2 * dr, s_bl)
        s_dl = 2 * a_dl * dr + (i_dl + c_own * (s_bl - 2 * a_bl * dr)) / c
        return s_bl, np.where(held, 2 * dr, s_dl)

    for k in range(n):
        t = times[k]
        k1b, k1d = slope(t, bl, dl)
        k2b, k2d = slope(t + STEP, bl + STEP * k1b, dl + STEP * k1d)
        bl = bl + STEP * (k1b + k2b) / 2
        dl = dl + STEP * (k1d + k2d) / 2
        if release is not None or bl_release:
            due = (~released) & (times[k + 1] >= t_hold)
            if np.any(due):
                rail = rail_at(params, ripple, times[k + 1], offset)
                if release is not None:
                    dl = np.where(due, dl + release(rail), dl)
                if bl_release and bl_start is None:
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
            if not np.any(np.isnan(crossed)):
                return times[:k + 2], out[:k + 2], crossed, out_bl[:k + 2]
    return times, out, crossed, out_bl


def replica_crossing(params, ripple, phases, offset=0.0):
    """Time from CLK's rise at which RDL falls through the detector's trip point (a copy of the sense inverter)."""
    ripple = Ripple(ripple.amplitude, 1.0 / ripple.period, phases)
    t_pdb = params.t_pdb(rail_at(params, ripple, 0.0, offset))
    t_wl = params.t_rwl(rail_at(params, ripple, 0.0, offset))
    times, _, crossed, _ = _pair(params, ripple, t_pdb, t_wl, float(np.max(t_pdb)) + 20 * NANO,
                              params.replica_cells, 0.0, 0, params.replica_mux,
                              params.c_rbl, params.c_rdl, params.coupling.get("RBL", params.a_bl),
                              params.coupling.get("RDL", params.a_dl), 0,
                              watch=params.trip, offset=offset,
                              gate=wordline(params, ripple, params.rwl_shape, offset))
    if np.any(np.isnan(crossed)):
        raise ModelError(f"{params.corner}: the replica data line never reaches the detector's trip point")
    return crossed


def replica_wave(params, ripple, t_end, offset=0.0):
    """RDL against time from CLK's rise to t_end, for the ripple's batch of phases: (times, RDL)."""
    t_pdb = params.t_pdb(rail_at(params, ripple, 0.0, offset))
    t_wl = params.t_rwl(rail_at(params, ripple, 0.0, offset))
    times, rdl, _, _ = _pair(params, ripple, t_pdb, t_wl, t_end,
                             params.replica_cells, 0.0, 0, params.replica_mux,
                             params.c_rbl, params.c_rdl, params.coupling.get("RBL", params.a_bl),
                             params.coupling.get("RDL", params.a_dl), 0, offset=offset,
                             gate=wordline(params, ripple, params.rwl_shape, offset))
    return times, rdl


def neighbour_swing(params, bitline, ripple, t_end, crossing, selected=False, start=None):
    """A stored 0's bitline falling, for a batch of phases: (times, voltage). A selected one (the
    same column as the read, another bit) is precharged and feeds its data line through its mux;
    an unselected one floats from `start` (the rail by default) with its cell on the same wordline."""
    line = params.bitlines[bitline]
    rail0 = rail_at(params, ripple, 0.0)
    name = f"DL{line['bit']}"
    if selected:
        times, _, _, bl = _pair(params, ripple, params.t_pdb(rail0), params.t_rwl(rail0), t_end,
                                1, 0.0, line["n_contacted"] - 1, 1, line["c"], params.datalines_idle[name],
                                params.coupling.get(bitline, params.a_bl), params.coupling.get(name, params.a_dl), 3,
                                gate=wordline(params, ripple, params.wl_shape),
                                c_own=params.dataline_coupling.get(name, {}).get(bitline, 0.0),
                                y_gate=select_line(params, ripple), bl_release=params.share_pcb.get(bitline, 0.0),
                                c_wl=params.share_wl.get(bitline, 0.0) * float(line["c"](params.vdd)))
        return times, bl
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


def read(params, bitline, state, ripple, x=(0.0, 0.0, 0.0), sense_times=None, crossing=None, aggressors=None):
    """One read of a bitline at CLK's rise (t = 0) for a batch of ripple phases.

    x = (cell, sense NMOS, sense PMOS) threshold shifts in sigma, each a number or one per
    phase. Returns the margin at SAE (the worst within its pulse), and with sense_times
    (s after the wordline's rise) the margin at each of those instants too. The replica's
    crossing may be given, since it does not depend on the read."""
    line = params.bitlines[bitline]
    dataline = params.datalines[f"DL{line['bit']}"]
    phases = ripple.phase
    rail0 = rail_at(params, ripple, 0.0)
    t_pdb = params.t_pdb(rail0)
    t_wl = params.t_rwl(rail0)
    if crossing is None:
        crossing = replica_crossing(params, ripple, phases)
    t_sae = crossing + params.t_logic(rail_at(params, ripple, crossing))
    width = params.width(rail_at(params, ripple, t_sae))
    t_end = float(np.max(t_sae + width))
    if sense_times is not None:
        t_end = max(t_end, float(np.max(t_wl)) + max(sense_times))
    stored_zero = state == 0
    # the other contacted cells, and the holds of this bitline, whose Ys are low in this read
    n_off = line["n_contacted"] - (1 if stored_zero else 0) + len(line["held_by"])
    # a stored 1's bitline and data line float: each coupled bitline that falls in the same read
    # pulls them down. Only the bitlines of the column read before can start at the rail (the
    # precharge selects one column), so by default those of the column that couples most fall,
    # each holding a 0 in the row read now (the worst case)
    if aggressors is None:
        aggressors = [] if stored_zero else worst_neighbours(params, bitline)
    # a bitline held at VSS through this read cannot fall
    aggressors = [name for name in aggressors if not held(params, name, line["column"])]
    coupled = coupled_dl = None
    # the replica data line falls beside a data line that the drawing runs next to it
    c_rdl = params.dataline_rdl.get(f"DL{line['bit']}", 0.0)
    if aggressors or c_rdl:
        current, current_dl, start = 0.0, 0.0, None
        to_dl = params.dataline_coupling.get(f"DL{line['bit']}", {})
        if c_rdl:
            at, av = replica_wave(params, ripple, t_end + 4 * STEP)
            current_dl = c_rdl * np.gradient(av, at, axis=0)
            current = np.zeros_like(current_dl)
            start = at[0]
        for name in aggressors:
            other = params.bitlines[name]
            selected = other["column"] == line["column"]
            level = None
            if not selected:
                # left at the rail by the read before, and lifted as this bitline precharged from 0 V
                level = precharged_above(params, name, bitline, rail0)
            at, av = neighbour_swing(params, name, ripple, t_end + 4 * STEP, crossing, selected, level)
            slope = np.gradient(av, at, axis=0)
            current = current + line["c_bitlines"].get(name, 0.0) * slope
            current_dl = current_dl + to_dl.get(name, 0.0) * slope
            start = at[0]

        def coupled(t):
            # the neighbours run on the same time grid as this bitline
            k = min(max(int(round((t - start) / STEP)), 0), len(current) - 1)
            return current[k]

        def coupled_dl(t):
            k = min(max(int(round((t - start) / STEP)), 0), len(current_dl) - 1)
            return current_dl[k]
    name = f"DL{line['bit']}"
    c_bl, c_own = followers(params, bitline, aggressors)
    times, dl, _, bl = _pair(params, ripple, t_pdb, t_wl, t_end + 2 * STEP,
                         1 if stored_zero else 0, x[0], n_off, 1, c_bl, params.datalines_idle[name],
                         params.coupling.get(bitline, params.a_bl), params.coupling.get(name, params.a_dl), 3,
                         kick_at=t_sae, c_dl_sensing=dataline, kick=params.kick_bit[line["bit"]],
                         release=params.release_bit[line["bit"]], aggressor=coupled, aggressor_dl=coupled_dl,
                         gate=wordline(params, ripple, params.wl_shape), c_own=c_own,
                         y_gate=select_line(params, ripple), bl_release=params.share_pcb.get(bitline, 0.0),
                         c_wl=(params.share_wl.get(bitline, 0.0) * float(line["c"](params.vdd))
                               if stored_zero else 0.0))
    rails = rail_at(params, ripple, times[:, None])
    trip = params.trip_point(rails, x[1], x[2])
    gap = trip - dl if stored_zero else dl - trip
    window = (times[:, None] >= t_sae) & (times[:, None] <= t_sae + width)
    margin = np.where(window, gap, np.inf).min(axis=0)
    result = {"margin": margin, "t_sae": t_sae, "t_wl": t_wl, "times": times, "dl": dl, "bl": bl, "trip": trip}
    if sense_times is not None:
        result["at"] = np.array([[np.interp(t_wl[j] + s, times, gap[:, j]) for j in range(len(phases))]
                                 for s in sense_times])
    return result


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


def direction(params, bitline, state):
    """Unit direction, in (cell, sense NMOS, sense PMOS) sigma space, of the steepest fall of
    the margin, at the corner's own supply without ripple."""
    # one batch: no shift, then one sigma on each device in turn
    still = Ripple(0.0, 1e8, np.zeros(4))
    crossing = replica_crossing(params, still, still.phase)
    shifts = np.eye(4)[:, 1:]
    margins = read(params, bitline, state, still, tuple(shifts[:, axis] for axis in range(3)), crossing=crossing)["margin"]
    gradient = margins[1:] - margins[0]
    norm = float(np.linalg.norm(gradient))
    if norm == 0:
        raise ModelError(f"{params.corner}: the margin of a stored {state} does not move with any device")
    return -gradient / norm


def margin_4p5sigma(params, state, ripple, unit, bitline=None):
    """The margin with the devices shifted 4.5 sigma along unit, for a batch of phases."""
    bitline = bitline or columns(params)[state]
    x = tuple(SIGMAS * unit[axis] * np.ones(len(ripple.phase)) for axis in range(3))
    return read(params, bitline, state, ripple, x)["margin"]


def sweep(params, freqs=None, phases_of=phases_for):
    """Both states' 4.5-sigma margins over ripple frequency and phase, and the worst of each;
    the shift direction is that of the steepest fall at the corner's own supply."""
    freqs = frequencies() if freqs is None else freqs
    # every frequency's phases in one batch, so that the integration steps once through the band
    spans, batch_f, batch_p = [], [], []
    for frequency in freqs:
        phases = list(phases_of(frequency))
        spans.append((len(batch_p), len(batch_p) + len(phases)))
        batch_f += [float(frequency)] * len(phases)
        batch_p += phases
    if not batch_p:
        raise ModelError("no ripple frequency or phase to sweep")
    ripple = Ripple(AMPLITUDE, np.array(batch_f), np.array(batch_p))
    result = {}
    for state in (0, 1):
        bitline = columns(params)[state]
        unit = direction(params, bitline, state)
        margins = margin_4p5sigma(params, state, ripple, unit, bitline)
        rows = []
        for frequency, (first, last) in zip(freqs, spans):
            value, (j,) = worst(margins[first:last])
            rows.append((value, float(frequency), float(batch_p[first + j])))
        value, (i,) = worst([row[0] for row in rows])
        result[state] = {"margin": value, "frequency": rows[i][1], "phase": rows[i][2], "bitline": bitline,
                         "direction": unit.tolist(), "by_frequency": rows}
    return result
