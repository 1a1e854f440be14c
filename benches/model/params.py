#!/usr/bin/env python3
"""Block runs for the read-path model at one corner: writes $SIGNOFF_DIR/params.json.

usage: benches/model/params.py   (as a signoff command, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
       SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set; cells aarom_core,
       aarom_ctrl and aarom_sense)

Every table comes from a deck of benches/model/ run here at the corner, on copies of the device
lines of $SIGNOFF_NETLIST (the extracted core, the control and sense schematics) or on the
blocks themselves. SI units, voltages from VSS. Exits non-zero when a run fails or a figure is
missing.
"""
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.model import netlist, waves  # noqa: E402
from benches.model.netlist import NetlistError  # noqa: E402
from benches.model.waves import WaveError  # noqa: E402
from rom import program  # noqa: E402

DECKS = pathlib.Path(__file__).resolve().parent
RAIL_OFFSETS = [-0.2, -0.1, 0.0, 0.1, 0.2]
V_STEP = 0.02
V_ABOVE = 0.2
DVT = [-0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15]
TRIP_STEP = 2e-3     # as the macro's own trip sweep (benches/margin.sp); the crossing is interpolated
F_CAP = 1e6
F_COUPLING = 1e8
# one read: idle precharge, a CLK rise, the SAE pulse over by t_stop at the slowest rail. The
# operating point is the idle state (every saved net flat from 50 ps at ss_cold and each rail),
# so 1 ns of idle is enough; SAE ends 3.2 ns after CLK at ss_cold 0.2 V below its rail, the
# slowest read, so 5 ns after CLK leaves 1.8 ns to spare
T_CLK = 1e-9
T_STOP = 6e-9
T_MAX = 20e-12
# the wordlines' edges are kept from 150 ps before RWL's rise to 450 ps after it, in 5 ps steps
SHAPE_T = [round(k * 5e-12, 15) for k in range(-30, 91)]
JOBS = 2
BITLINE = re.compile(r"bl(\d+)$", re.I)


class ParamsError(Exception):
    pass


def grid(vdd):
    """Data-line and bitline voltages, 0 to vdd + 0.2 in 20 mV steps."""
    count = round((vdd + V_ABOVE) / V_STEP)
    if abs(count * V_STEP - (vdd + V_ABOVE)) > 1e-9:
        raise ParamsError(f"vdd + {V_ABOVE} = {vdd + V_ABOVE} V is not on the {V_STEP} V grid")
    return [round(k * V_STEP, 10) for k in range(count + 1)]


def rails(vdd):
    return [round(vdd + offset, 10) for offset in RAIL_OFFSETS]


class Design:
    """The blocks as signoff supplies them, and the project's own sources they come from."""

    def __init__(self, netlist_path, root=ROOT):
        text = read(netlist_path)
        self.netlist_path = pathlib.Path(netlist_path)
        self.core = netlist.subckt(text, "aarom_core", netlist_path)
        self.ctrl = netlist.subckt(text, "aarom_ctrl", netlist_path)
        self.sense = netlist.subckt(text, "aarom_sense", netlist_path)
        self.rowdec = netlist.subckt(text, "aarom_rowdec", netlist_path)
        self.coldec = netlist.subckt(text, "aarom_coldec", netlist_path)
        self.schematic = netlist.subckt(read(root / "cells/aarom_core.spice"), "aarom_core", "cells/aarom_core.spice")
        self.top = netlist.subckt(read(root / "cells/aarom.spice"), "aarom", "cells/aarom.spice")
        try:
            self.words = program.read_contents(root / "rom/contents.hex")
        except program.ContentsError as error:
            raise ParamsError(str(error)) from None
        if not self.core.capacitors:
            raise ParamsError(f"{netlist_path}: aarom_core has no extracted capacitors; is it the extraction?")

    def bitlines(self):
        """BL0..BL15 as the extracted core names them, each with its bit and column."""
        found = {}
        for key, net in self.core.nets().items():
            match = BITLINE.match(key)
            if match:
                found[int(match.group(1))] = net
        if sorted(found) != list(range(program.BITLINES)):
            raise ParamsError(f"extracted core has bitlines {sorted(found)}, 0..{program.BITLINES - 1} expected")
        return {index: found[index] for index in sorted(found)}

    def net(self, name):
        nets = self.core.nets()
        if name.lower() not in nets:
            raise ParamsError(f"extracted core has no net {name}")
        return nets[name.lower()]

    def cell(self):
        """A contacted data cell of the extraction, its sizes checked against the schematic."""
        schematic = {d.size() for d in self.schematic.devices if re.match(r"xc\d+_\d+$", d.name, re.I)}
        if len(schematic) != 1:
            raise ParamsError(f"cells/aarom_core.spice: data cells of {len(schematic)} sizes, 1 expected")
        (size,) = schematic
        found = [d for d in self.core.devices if re.match(r"wl\d+$", d.gate, re.I)
                 and any(BITLINE.match(e) for e in d.channel)]
        if not found:
            raise ParamsError("extracted core: no data cell on a bitline")
        for device in found:
            if not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(device.size(), size)):
                raise ParamsError(f"extracted cell {device.name} is {device.size()}, the schematic's {size}")
        return found[0], size

    def mux(self):
        found = [d for d in self.core.devices if re.match(r"y\d+$", d.gate, re.I)
                 and any(re.match(r"dl\d+$", e, re.I) for e in d.channel)]
        if not found:
            raise ParamsError("extracted core: no column mux device")
        if len({d.size() for d in found}) != 1:
            raise ParamsError("extracted core: column mux devices of more than one size")
        return found[0]

    def precharge(self):
        """Every data line's precharge PMOS (gate PDB), one a line and all of one size, and the
        devices that precharge RDL in the control, each that size too."""
        found = []
        for bit in range(program.BITS):
            on = [d for d in self.sense.devices if d.gate.lower() == "pdb" and d.touches(f"DL{bit}")]
            if len(on) != 1:
                raise ParamsError(f"aarom_sense: {len(on)} precharge devices on DL{bit}, 1 expected")
            found += on
        sizes = {d.size() for d in found}
        if len(sizes) != 1:
            raise ParamsError("aarom_sense: data-line precharge devices of more than one size")
        replica = [d for d in self.ctrl.devices if d.gate.lower() == "pdb" and d.touches("RDL")]
        if not replica or {d.size() for d in replica} != sizes:
            raise ParamsError(f"aarom_ctrl: {len(replica)} RDL precharge devices, each of the data lines' size expected")
        return found[0], len(replica)

    def bitline_precharge(self):
        """The bitlines' precharge PMOS of the extraction (gate PCBk), all of one size, and the
        number of RBL's (gate PCBR), each that size too."""
        found = [d for d in self.core.devices if re.match(r"pcb\d+$", d.gate, re.I)
                 and any(BITLINE.match(e) for e in d.channel)]
        if not found or len({d.size() for d in found}) != 1:
            raise ParamsError("extracted core: no bitline precharge device, or devices of more than one size")
        replica = [d for d in self.core.devices if d.gate.lower() == "pcbr" and d.touches(self.net("RBL"))]
        if not replica or any(not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(d.size(), found[0].size()))
                              for d in replica):
            raise ParamsError(f"extracted core: {len(replica)} RBL precharge devices, each of the bitlines' size expected")
        return found[0], len(replica)

    def sense_inverter(self, bit=0):
        """Bit's clocked inverter: its input devices, the enables beside them, the output."""
        inputs = [d for d in self.sense.devices if d.gate.lower() == f"dl{bit}"]
        kinds = sorted(d.model.lower() for d in inputs)
        if kinds != ["sg13_lv_nmos", "sg13_lv_pmos"]:
            raise ParamsError(f"aarom_sense: DL{bit} drives {kinds}, one NMOS and one PMOS expected")
        inner = {e.lower() for d in inputs for e in d.channel} - {"vdd", "vss"}
        enables = [d for d in self.sense.devices if d not in inputs and any(e.lower() in inner for e in d.channel)]
        outputs = {e.lower() for d in enables for e in d.channel} - inner
        if len(enables) != 2 or len(outputs) != 1:
            raise ParamsError(f"aarom_sense: bit {bit}'s inverter is not an input pair with two enables and one output")
        return inputs, enables, outputs.pop()

    def holds(self, net):
        """The columns whose Y holds this bitline at VSS (devices from the bitline to VSS, gate on
        a Y), each checked to be the cell's size: the model takes their off current from the cell's."""
        _, size = self.cell()
        found = []
        for d in self.core.devices:
            match = re.match(r"y(\d+)$", d.gate, re.I)
            if match and d.touches(net) and any(e.lower() == "vss" for e in d.channel):
                if not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(d.size(), size)):
                    raise ParamsError(f"extracted hold {d.name} is {d.size()}, the cell's {size}")
                found.append(int(match.group(1)))
        return sorted(found)

    def n_contacted(self, net):
        return len([d for d in self.core.devices if d.touches(net) and re.match(r"wl\d+$", d.gate, re.I)])

    def stored_zeros_row(self, index, row):
        return program.stored(self.words, row, index) == 0

    def stored_zeros(self, index):
        return sum(1 for row in range(program.ROWS) if program.stored(self.words, row, index) == 0)

    def top_load(self, net):
        """The top cell's estimated wire load on `net` (its cparasitic line)."""
        found = [e for e in self.top.elements if e.model and e.model.lower() == "cparasitic"
                 and e.nets[0].lower() == net.lower()]
        if len(found) != 1:
            raise ParamsError(f"cells/aarom.spice: {len(found)} cparasitic lines on {net}, 1 expected")
        return found[0]


def dataline_neighbours(core, name, names):
    """The extracted capacitance from the data line `name` to each other of `names` that it
    couples to at all."""
    for net in names:
        if not core.has_net(net):
            raise ParamsError(f"extracted core has no net {net}")
    return {other: sig(core.coupling(name, other)) for other in names
            if other.lower() != name.lower() and core.coupling(name, other) > 0}


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: cannot read: {error}") from None


def kit_models(header_text):
    """The kit's model folder, from the header's cornerMOSlv.lib line."""
    match = re.search(r"(?im)^\.lib\s+(\S+)/cornerMOSlv\.lib\s", header_text)
    if not match:
        raise ParamsError("header: no cornerMOSlv.lib line")
    return pathlib.Path(match.group(1))


def vt_coefficient(models, kind):
    """The kit's threshold mismatch coefficient of sg13_lv_<kind>, in V m.

    sg13g2_moslv_mod_mismatch.lib draws delvto = agauss(0, sg13g2_lv_<kind>_delvto_mm /
    sqrt(m l w 1e12), 1): one sigma of Vt is the coefficient sg13g2_lv_<kind>_delvto_mm
    (sg13g2_moslv_mismatch.lib, V um) over sqrt(W L) in um2."""
    name = f"sg13g2_lv_{kind}_delvto_mm"
    model = read(models / "sg13g2_moslv_mod_mismatch.lib")
    if not re.search(rf"delvto='agauss\(0,\s*{name}/sqrt\(m\*l\*w\*1e12\),", model):
        raise ParamsError(f"sg13g2_moslv_mod_mismatch.lib: delvto is not {name}/sqrt(m*l*w*1e12)")
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", read(models / "sg13g2_moslv_mismatch.lib"))
    if not match:
        raise ParamsError(f"sg13g2_moslv_mismatch.lib: no {name}")
    return netlist.number(match.group(1)) * 1e-6


def sigma_vt(coefficient, size):
    w, l = size
    return coefficient / math.sqrt(w * l)


def positional(device, name, ports):
    """A device line on the subcircuit ports of `ports`, one per device terminal in order."""
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"{name} {' '.join(ports)} {device.model} {params}"


def devices_inc(design, source):
    """The copies that cell, mux, precharge and trip decks instantiate."""
    cell, _ = design.cell()
    mux = design.mux()
    pre, _ = design.precharge()
    blpre, _ = design.bitline_precharge()

    def ends(device, inner):
        return ["d" if BITLINE.match(device.nets[0]) or device.nets[0].lower() == inner else "s", "g",
                "d" if BITLINE.match(device.nets[2]) or device.nets[2].lower() == inner else "s", "b"]

    lines = [f"* generated by benches/model/params.py from {source}: copies of device lines", ""]
    lines += [f"* data cell {cell.name} of the extraction, drain on its bitline",
              ".subckt cell d g s b", positional(cell, "x1", ends(cell, None)), ".ends", ""]
    lines += [f"* column mux {mux.name} of the extraction, drain on its bitline",
              ".subckt mux d g s b", positional(mux, "x1", ends(mux, None)), ".ends", ""]
    lines += [f"* data-line precharge {pre.name} of aarom_sense",
              ".subckt dlpre d g s b", positional(pre, "x1", ends(pre, "dl0")), ".ends", ""]
    lines += [f"* bitline precharge {blpre.name} of the extraction, drain on its bitline",
              ".subckt blpre d g s b", positional(blpre, "x1", ends(blpre, None)), ".ends", ""]
    for bit in range(program.BITS):
        inputs, enables, out = design.sense_inverter(bit)
        mapping = {"sae": "sae", "saeb": "saeb", "vdd": "vdd", "vss": "vss", out: "out"}
        for net in {e.lower() for d in inputs for e in d.channel} - {"vdd", "vss"}:
            mapping[net] = "n_" + net
        lines += [f"* bit {bit}'s clocked sense inverter of aarom_sense, the nmos input gate on gn, the pmos on gp",
                  f".subckt sinv{bit} gn gp out sae saeb vdd vss"]
        for device in inputs + enables:
            local = dict(mapping, **{f"dl{bit}": "gp" if device.model.lower() == "sg13_lv_pmos" else "gn"})
            lines.append(netlist.copy_line(device, f"x{device.name}", local))
        lines += [".ends", ""]
    return "\n".join(lines) + "\n"


def trips_inc():
    """Each bit's inverter in copies for trip.sp: the nmos input's threshold raised by dvt (its
    gate dvt below the input), and the pmos input's (its gate dvt above)."""
    lines = ["* generated by benches/model/params.py: the sense inverters of every bit, shifted"]
    for bit in range(program.BITS):
        for n in range(len(DVT)):
            lines += [f"vn{bit}_{n} gn{bit}_{n} in {{-dvt{n}}}", f"xn{bit}_{n} gn{bit}_{n} in on{bit}_{n} r 0 r 0 sinv{bit}",
                      f"vp{bit}_{n} gp{bit}_{n} in {{dvt{n}}}", f"xp{bit}_{n} in gp{bit}_{n} op{bit}_{n} r 0 r 0 sinv{bit}"]
    saves = ["v(r)", "v(in)"] + [f"v({kind}{bit}_{n})" for bit in range(program.BITS) for n in range(len(DVT))
                                  for kind in ("on", "op")]
    lines.append(".save " + " ".join(saves))
    return "\n".join(lines) + "\n"


def roles(net, selected, sae=True):
    """A net's bias in a read: 'vdd', 'vss' or 'follow' (a bitline or data line at the measured
    voltage), or None for a net of the copy's own. `selected` is the column whose Y is high;
    `sae` whether the sense inverter is enabled."""
    key = net.lower()
    if key in ("sae", "saeb"):
        return "vdd" if (key == "sae") == sae else "vss"
    if key in ("vdd", "pdb", "pcbr") or re.match(r"pcb\d+$", key):
        return "vdd"
    if key in ("vss", "0", "rwl") or re.match(r"wl\d+$", key):
        return "vss"
    match = re.match(r"y(\d+)$", key)
    if match:
        return "vdd" if selected is None or int(match.group(1)) == selected else "vss"
    if BITLINE.match(key) or key in ("rbl", "rdl") or re.match(r"dl\d+$", key):
        return "follow"
    return None


class Measured:
    """One measured net: its copies from each block, its wire and top load."""

    def __init__(self, name, tag, parts, wire, top=None, sae=True):
        self.name, self.tag, self.parts, self.wire, self.top, self.sae = name, tag, parts, wire, top, sae


def measured_nets(design, idle=False):
    """Bitlines and RBL (their own column selected), data lines and RDL (column 0 selected);
    with `idle`, the data lines again with the sense inverters off (SAE low)."""
    nets = []
    for index, net in design.bitlines().items():
        column = index % program.COLUMNS
        nets.append(Measured(f"BL{index}", f"bl{index}", [(design.core, net, column)], design.core.wire(net)))
    rbl = design.net("RBL")
    nets.append(Measured("RBL", "rbl", [(design.core, rbl, None)], design.core.wire(rbl)))
    for bit in range(program.BITS):
        dl = design.net(f"DL{bit}")
        nets.append(Measured(f"DL{bit}", f"dl{bit}", [(design.core, dl, 0), (design.sense, f"DL{bit}", 0)],
                             design.core.wire(dl), design.top_load(f"DL{bit}")))
    rdl = design.net("RDL")
    nets.append(Measured("RDL", "rdl", [(design.core, rdl, None), (design.ctrl, "RDL", None)],
                         design.core.wire(rdl), design.top_load("RDL")))
    if idle:
        for bit in range(program.BITS):
            dl = design.net(f"DL{bit}")
            nets.append(Measured(f"DL{bit}", f"dl{bit}i", [(design.core, dl, 0), (design.sense, f"DL{bit}", 0)],
                                 design.core.wire(dl), design.top_load(f"DL{bit}"), sae=False))
    return nets


def copy_lines(block, net, node, selected, nodes, tag, sae=True, override=None):
    def bias(other):
        if override and override(other):
            return override(other)
        role = roles(other, selected, sae)
        return None if role is None else nodes[role]

    return netlist.copies(block, net, node, bias, f"{tag}_{block.name.lower()}")


def wire_lines(block, net, node, selected, nodes, tag, override=None):
    """The extracted capacitors on `net`, each to its other net's bias (a floating or unknown
    net to vss)."""
    lines = []
    for cap in block.capacitors:
        ends = [e.lower() for e in cap.nets]
        if ends.count(net.lower()) != 1:
            continue
        other = cap.nets[1] if ends[0] == net.lower() else cap.nets[0]
        if override and override(other):
            lines.append(f"c{tag}_{cap.name} {node} {override(other)} {cap.value:.6g}")
            continue
        role = roles(other, selected)
        lines.append(f"c{tag}_{cap.name} {node} {nodes[role] if role else '0'} {cap.value:.6g}")
    return lines


def top_line(element, node, tag, nodes):
    role = roles(element.nets[1], None)
    params = " ".join(f"{k}={v}" for k, v in element.params.items())
    return f"x{tag}_top {node} {nodes[role] if role else '0'} cparasitic {params}"


def caps_inc(design, source):
    nodes = {"vdd": "rail", "vss": "0", "follow": "fol"}
    lines = [f"* generated by benches/model/params.py from {source}: each measured net's devices,",
             "* copied with their extracted parameters, and its capacitors", "",
             "vrail rail 0 {vdd}", "vfollow fol 0 0", ""]
    saves = []
    for item in measured_nets(design, idle=True):
        node = f"m_{item.tag}"
        sensed = any(block is design.sense for block, _, _ in item.parts)
        lines.append(f"* {item.name}" + (f", sense inverter {'on' if item.sae else 'off'}" if sensed else ""))
        lines.append(f"vm_{item.tag} {node} fol dc 0 ac 1")
        saves.append(f"i(vm_{item.tag})")
        for block, net, selected in item.parts:
            lines += copy_lines(block, net, node, selected, nodes, item.tag, item.sae)
        lines += wire_lines(design.core, item.parts[0][1], node, item.parts[0][2], nodes, item.tag)
        if item.top is not None:
            lines.append(top_line(item.top, node, item.tag, nodes))
            lines.append(f"vm_top_{item.tag} mt_{item.tag} fol dc 0 ac 1")
            lines.append(top_line(item.top, f"mt_{item.tag}", f"t{item.tag}", nodes))
            saves.append(f"i(vm_top_{item.tag})")
        lines.append("")
    lines.append(".save " + " ".join(saves))
    return "\n".join(lines) + "\n"


def coupling_inc(design, source):
    nodes = {"vdd": "sup", "vss": "0", "follow": "fix"}
    lines = [f"* generated by benches/model/params.py from {source}: each measured net's devices and",
             "* capacitors, nets driven high on the supply, bitlines and data lines held at the rail", "",
             "vsup sup 0 dc {vdd} ac 1", "vfix fix 0 {vdd}", ""]
    saves = []
    for item in measured_nets(design):
        node = f"m_{item.tag}"
        lines.append(f"* {item.name}")
        lines.append(f"lfeed_{item.tag} {node} fix 1e3")
        saves.append(f"v({node})")
        for block, net, selected in item.parts:
            lines += copy_lines(block, net, node, selected, nodes, item.tag)
        lines += wire_lines(design.core, item.parts[0][1], node, item.parts[0][2], nodes, item.tag)
        if item.top is not None:
            lines.append(top_line(item.top, node, item.tag, nodes))
        lines.append("")
    # each bitline again, with only its precharge gate, or only one wordline of a contacted cell,
    # moving: the steps that the precharge's end and the wordline's rise put on a floating bitline
    lines += ["* the share of each bitline to its precharge gate and to a contacted cell's wordline",
              "vstill still 0 {vdd}", "vedgep edgep 0 dc {vdd} ac 1", "vedgew edgew 0 dc 0 ac 1", ""]
    still = {"vdd": "still", "vss": "0", "follow": "fix"}
    for item in measured_nets(design):
        if not BITLINE.match(item.tag):
            continue
        index = int(BITLINE.match(item.tag).group(1))
        rows = [row for row in range(program.ROWS) if design.stored_zeros_row(index, row)]
        for kind, moving in (("p", f"pcb{index % program.COLUMNS}"), ("w", f"wl{rows[0]}" if rows else None)):
            if moving is None:
                continue
            node = f"m_{item.tag}{kind}"
            # the precharge gate at the rail (off), the wordline at 0 (its cell off, before it rises)
            edge = (lambda other, moving=moving, kind=kind: f"edge{kind}" if other.lower() == moving else None)
            lines.append(f"* {item.name}, {moving.upper()} moving")
            lines.append(f"lfeed_{item.tag}{kind} {node} fix 1e3")
            saves.append(f"v({node})")
            for block, net, selected in item.parts:
                lines += copy_lines(block, net, node, selected, still, item.tag + kind, override=edge)
            lines += wire_lines(design.core, item.parts[0][1], node, item.parts[0][2], still, item.tag + kind,
                                override=edge)
            lines.append("")
    lines.append(".save " + " ".join(saves))
    return "\n".join(lines) + "\n"


def loads_inc(design, deck_text, source, renamed=None):
    """The top cell's wire loads on the nets of the sae deck; renamed maps a top-cell net to the deck's."""
    renamed = {key.lower(): value for key, value in (renamed or {}).items()}
    nets = set()
    for line in netlist.logical_lines(deck_text):
        if line[0] in "xX":
            nets.update(n.lower() for n in netlist.Element(line).nets)
    lines = [f"* generated by benches/model/params.py: the wire loads of {source} on this deck's nets"]
    for element in design.top.elements:
        if element.model and element.model.lower() == "cparasitic":
            net = element.nets[0].lower()
            if net in renamed:
                lines.append(f"{element.line.split()[0]} {renamed[net]} " + " ".join(element.line.split()[2:]))
            elif net in nets:
                lines.append(element.line)
    return "\n".join(lines) + "\n"


def chosen_word(words, ones=True):
    """The word with the most stored 1s (or 0s), the lowest address among equals. Read in the sae
    run, the most 1s keep the data lines high, as a stored 1's are, while the wordline rises as a
    read's does; read in the y run, the most 0s pull the most bitlines and data lines down under
    their mux gates, and so pull the selected Y down the most."""
    count = [bin(word).count("1") if ones else program.BITS - bin(word).count("1") for word in words]
    address = count.index(max(count))
    return address, words[address]


def select_inc(design, address):
    """The row decoder with the address latches' outputs tied for the chosen word's row, the
    column decoder's precharge gates and Ys for its column, and the core; the chosen wordline is WLS."""
    row, column = divmod(address, program.COLUMNS)
    tied = {}
    for k in range(6):
        high = (address >> k) & 1
        tied[f"at{k}"] = "VDD" if high else "VSS"
        tied[f"ab{k}"] = "VSS" if high else "VDD"
    decoder = design.rowdec.ports
    wordlines = [f"WL{r}" if r != row else "WLS" for r in range(program.ROWS)]
    nets = []
    for port in decoder:
        key = port.lower()
        if key in tied:
            nets.append(tied[key])
        elif key == f"wl{row}":
            nets.append("WLS")
        else:
            nets.append(port)
    lines = [f"* generated by benches/model/params.py: word {address} (row {row}, column {column}), "
             "the word with the most stored 1s",
             "xrowdec " + " ".join(nets) + " aarom_rowdec"]
    lines.append("xcoldec " + " ".join(tied.get(port.lower(), port) for port in design.coldec.ports)
                 + " aarom_coldec")
    lines.append("xcore " + " ".join(wordlines) + " RWL PCB0 PCB1 PCB2 PCB3 PCBR Y0 Y1 Y2 Y3"
                 + " DL0 DL1 DL2 DL3 RDL VDD VSS aarom_core")
    return "\n".join(lines) + "\n", row


def header(signoff_header, extra):
    return ("* generated by benches/model/params.py: the corner's header and this run's parameters\n"
            f".include {signoff_header}\n.options num_threads=1\n" + "".join(f"{line}\n" for line in extra))


def include(path):
    return f"* generated by benches/model/params.py\n.include {path}\n"


def spiceinit(models):
    kit = models.parents[2]
    text = read(kit / "libs.tech/ngspice/.spiceinit")
    lines = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("osdi")]
    if not lines:
        raise ParamsError("the kit's .spiceinit loads no osdi models")
    lines = [line.replace("$PDK_ROOT/$PDK", str(kit)) for line in lines]
    return "* generated by benches/model/params.py from the kit's .spiceinit\nset num_threads=1\n" + "\n".join(lines) + "\n"


FAILED = re.compile(r"(?im)^\s*error|simulation interrupted|no simulations run|timestep too small|aborted")


def simulate(folder, deck, files):
    """Run one deck in a fresh folder of its own; returns its wall time."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(read(DECKS / deck))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise ParamsError(f"{deck} failed in {folder}, see run.log")
    return seconds


def on_grid(values, expected, what, tolerance=1e-6):
    if len(values) != len(expected) or any(abs(a - b) > tolerance for a, b in zip(values, expected)):
        raise ParamsError(f"{what}: swept points do not match the grid ({len(values)} against {len(expected)})")


def constant(values, expected, what, tolerance=1e-6):
    if any(abs(v - expected) > tolerance for v in values):
        raise ParamsError(f"{what}: held at {values[0]:.6g} V, {expected:.6g} V expected")


def sig(value):
    if not math.isfinite(value):
        raise ParamsError("a figure is not finite")
    return float(f"{value:.6g}")


def cell_tables(folder, v):
    """i[dvt][gate][v] with the gate on the same grid as the drain, and i_off[v] (gate at 0)."""
    current = [[None] * len(v) for _ in DVT]
    off = None
    for k, gate in enumerate(v):
        data = waves.table(folder / f"cell_{k}.txt")
        on_grid(data["v(d)"], v, f"cell gate {k}")
        constant(data["v(g)"], gate, f"cell gate {k}")
        for n in range(len(DVT)):
            current[n][k] = [sig(x) for x in data[f"i(va{n})"]]
        off = [sig(x) for x in data["i(vaoff)"]]
    return current, off


def mux_tables(folder, gates, v):
    result = []
    for k, gate in enumerate(gates):
        data = waves.table(folder / f"mux_{k}.txt")
        constant(data["v(g)"], gate, f"mux gate {k}")
        if len(data["v(b)"]) != len(v) ** 2:
            raise ParamsError(f"mux gate {k}: {len(data['v(b)'])} points, {len(v) ** 2} expected")
        table = [[None] * len(v) for _ in v]
        for vb, vd, i in zip(data["v(b)"], data["v(dl)"], data["i(va)"]):
            row, column = round(vb / V_STEP), round(vd / V_STEP)
            if abs(row * V_STEP - vb) > 1e-6 or abs(column * V_STEP - vd) > 1e-6:
                raise ParamsError(f"mux gate {k}: point ({vb}, {vd}) off the grid")
            table[row][column] = sig(i)
        if any(x is None for line in table for x in line):
            raise ParamsError(f"mux gate {k}: the table has holes")
        result.append(table)
    return result


def precharge_tables(folder, rail_list, v):
    """The data line's precharge off and on, and the bitline's on, each [rail][v], positive into the line."""
    off, on, bitline_on = [], [], []
    for k, rail in enumerate(rail_list):
        data = waves.table(folder / f"precharge_{k}.txt")
        on_grid(data["v(dl)"], v, f"precharge rail {k}")
        constant(data["v(r)"], rail, f"precharge rail {k}")
        off.append([sig(x) for x in data["i(va)"]])
        on.append([sig(x) for x in data["i(vaon)"]])
        bitline_on.append([sig(x) for x in data["i(vablon)"]])
        # on, each drives its line towards the rail: into it below, out of it above
        for name, row in (("data line", on[-1]), ("bitline", bitline_on[-1])):
            if not (row[0] > 0 and row[-1] < 0):
                raise ParamsError(f"precharge rail {k}: the {name}'s device on does not drive its line to the rail")
    return off, on, bitline_on


def trip_tables(folder, rail_list, bits=None):
    """Each bit's trip point against the rail, and with its NMOS or PMOS input shifted:
    [{v[rail], vn[dvt][rail], vp[dvt][rail]}] a bit."""
    bits = program.BITS if bits is None else bits
    tables = [{"vn": [[None] * len(rail_list) for _ in DVT], "vp": [[None] * len(rail_list) for _ in DVT]}
              for _ in range(bits)]
    for k, rail in enumerate(rail_list):
        data = waves.table(folder / f"trip_{k}.txt")
        constant(data["r"], rail, f"trip rail {k}")
        sweep = data["in"]
        if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - rail) > 1e-6:
            raise ParamsError(f"trip rail {k}: the sweep does not run from 0 to the rail")
        for bit, table in enumerate(tables):
            for n in range(len(DVT)):
                table["vn"][n][k] = sig(waves.trip_point(sweep, data[f"on{bit}_{n}"]))
                table["vp"][n][k] = sig(waves.trip_point(sweep, data[f"op{bit}_{n}"]))
    zero = DVT.index(0.0)
    for bit, table in enumerate(tables):
        if any(abs(a - b) > 1e-4 for a, b in zip(table["vn"][zero], table["vp"][zero])):
            raise ParamsError(f"trip: bit {bit}'s two unshifted copies disagree")
        table["v"] = table["vn"][zero]
    return tables


def caps_tables(folder, items, v):
    blocks = waves.tables(folder / "caps.txt")
    if len(blocks) != len(v):
        raise ParamsError(f"caps: {len(blocks)} ac runs, {len(v)} expected")
    result = {item.tag: [] for item in items}
    tops = {}
    for names, rows in blocks:
        data = waves.complex_columns(folder / "caps.txt", names, rows)
        frequency = rows[0][0]
        for item in items:
            value = -data[f"vm_{item.tag}#branch"][0][1] / (2 * math.pi * frequency)
            if not value > 0:
                raise ParamsError(f"caps: {item.name} has no positive capacitance")
            result[item.tag].append(sig(value))
            if item.top is not None:
                tops[item.tag] = -data[f"vm_top_{item.tag}#branch"][0][1] / (2 * math.pi * frequency)
    return result, tops


# a share is the real part; a leaky device on the node adds an imaginary part through the feed.
# The largest seen on the core with the holds, coupling.sp at each corner: 5.8e-3 (DL3 at ff_hot,
# of a share of 0.214), 1.9e-3 at sf_hot, 1.2e-4 at ss_cold, 1.1e-4 at fs_cold, 4.6e-5 at tt;
# the bound sits a fifth above the largest. A slip that hangs a wide device on a data line raises
# both parts: bit 3's sense PMOS at 10 um (the model's fault) gave DL3 1.42e-2 of a share of 0.639
# at ff_hot in CI's faults check, so the bound also grows with the share, at 2.5 % of it, a tenth
# above that (docs/notes/model-coupling-bound.md)
IMAG_BOUND = 0.007
IMAG_SHARE = 0.025


def leaky(real, imag):
    """Whether the imaginary part of a share passes what the runs have shown."""
    return abs(imag) > max(IMAG_BOUND, IMAG_SHARE * real)


def coupling_table(folder, items):
    (names, rows), = waves.tables(folder / "coupling.txt")
    data = waves.complex_columns(folder / "coupling.txt", names, rows)
    result = {}
    for item in items:
        real, imag = data[f"m_{item.tag}"][0]
        if not 0 <= real <= 1 or leaky(real, imag):
            raise ParamsError(f"coupling: {item.name} moves {real:.4g} {imag:+.4g}j of the supply")
        result[item.name] = sig(real)
    # the shares of each bitline to its precharge gate (pcb) and to a contacted cell's wordline (wl)
    for item in items:
        for kind, key in (("p", "pcb"), ("w", "wl")):
            column = f"m_{item.tag}{kind}"
            if column not in data:
                continue
            real, imag = data[column][0]
            if not 0 <= real <= 1 or leaky(real, imag):
                raise ParamsError(f"coupling: {item.name} moves {real:.4g} {imag:+.4g}j of {key.upper()}")
            result.setdefault(key, {})[item.name] = sig(real)
    return result


def sae_tables(folders, rail_list, word=(1 << program.BITS) - 1):
    """Timing, kicks and wordline edges of the sae runs. A data line whose bit of the word read
    is 0 falls in the run, so its kick and release are taken as the mean of the lines held high."""
    high = [bit for bit in range(program.BITS) if (word >> bit) & 1]
    if not high:
        raise ParamsError("the sae run's word stores no 1: no data line stays high to measure")
    result = {"t_rwl": [], "t_sae": [], "t_pdb": [], "width": [], "kick": [], "kick_lines": [], "release_lines": []}
    for folder, rail in zip(folders, rail_list):
        data = waves.table(folder / "sae.txt")
        wave = {name[2:-1]: data[name] for name in data if name.startswith("v(")}
        timing = waves.sense_timing(data["scale"], wave, rail)
        for key in ("t_rwl", "t_sae", "t_pdb", "width"):
            result[key].append(sig(timing[key]))
        kicks = [timing["kicks"][f"dl{bit}"] for bit in range(program.BITS)]
        releases = [timing["releases"][f"dl{bit}"] for bit in range(program.BITS)]
        for lines in (kicks, releases):
            mean = sum(lines[bit] for bit in high) / len(high)
            lines[:] = [sig(lines[bit] if bit in high else mean) for bit in range(program.BITS)]
        result["kick"].append(max(kicks, key=abs))
        result["kick_lines"].append(kicks)
        result["release_lines"].append(releases)
        # the wordlines' edges, as a fraction of the rail, against time from RWL's rise
        rise = timing["t_rwl"] + timing["clk"]
        # how long the chosen data wordline lags RWL at half the rail: RWL takes the same stages and loads
        wls = waves.first_crossing(data["scale"], wave["wls"], rail / 2, True, timing["clk"], "WLS")
        result.setdefault("wl_lag", []).append(sig(wls - rise))
        for net, key in (("wls", "wl_shape"), ("rwl", "rwl_shape")):
            result.setdefault(key, []).append([sig(waves.value_at(data["scale"], wave[net], rise + s) / rail)
                                               for s in SHAPE_T])
    result["shape_t"] = [sig(s) for s in SHAPE_T]
    return result


def y_tables(folders, rail_list, column):
    """The selected Y's departure from the rail against time from RWL's rise, in the read of the
    word of most 0s: the falling bitlines and data lines pull it down through the mux gates."""
    sag = []
    for folder, rail in zip(folders, rail_list):
        data = waves.table(folder / "sae.txt")
        wave = {name[2:-1]: data[name] for name in data if name.startswith("v(")}
        timing = waves.sense_timing(data["scale"], wave, rail)
        rise = timing["t_rwl"] + timing["clk"]
        sag.append([sig(waves.value_at(data["scale"], wave[f"y{column}"], rise + s) - rail) for s in SHAPE_T])
    return sag


def measure(out_dir):
    """Run every block deck at the corner of the environment, in out_dir; the model's input."""
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise ParamsError(f"{key} is not set")
        env[key] = os.environ[key]
    try:
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
    except ValueError as error:
        raise ParamsError(f"SIGNOFF_VDD or SIGNOFF_TEMP: {error}") from None
    out = pathlib.Path(out_dir).resolve()
    signoff_header = pathlib.Path(env["SIGNOFF_HEADER"]).resolve()
    netlist_path = pathlib.Path(env["SIGNOFF_NETLIST"]).resolve()
    models = kit_models(read(signoff_header))
    stdcells = models.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise ParamsError(f"{stdcells}: no such file")

    design = Design(netlist_path)
    v = grid(vdd)
    rail_list = rails(vdd)
    gates = [0.0] + rail_list
    items = measured_nets(design)
    caps_items = measured_nets(design, idle=True)
    init = spiceinit(models)
    source = netlist_path.name
    common = [f".param {name}={value}" for name, value in
              [("v_step", V_STEP), ("v_max", v[-1]), ("v_count", len(v)), ("rail_first", rail_list[0]),
               ("rail_step", rail_list[1] - rail_list[0]), ("rail_count", len(rail_list)),
               ("trip_step", TRIP_STEP), ("f_cap", F_CAP), ("f_coupling", F_COUPLING)]]
    common += [f".param dvt{n}={value}" for n, value in enumerate(DVT)]
    common += [f".csparam {name}={{{name}}}" for name in
               ("v_step", "v_max", "v_count", "rail_first", "rail_step", "rail_count", "trip_step", "f_cap", "f_coupling")]
    files = {".spiceinit": init, "header.spice": header(signoff_header, common),
             "devices.inc": devices_inc(design, source)}
    jobs = {}
    address, word = chosen_word(design.words)
    select, row = select_inc(design, address)
    zeros_address, _ = chosen_word(design.words, ones=False)
    zeros_select, zeros_row = select_inc(design, zeros_address)
    def read_job(rail, select, row):
        """One read of the core with the decoders and control at a static rail (sae.sp)."""
        extra = [f".param rail={rail} t_clk={T_CLK} t_stop={T_STOP} t_max={T_MAX}"]
        return ("sae.sp", {".spiceinit": init, "header.spice": header(signoff_header, extra),
                           "cells.spice": include(netlist_path),
                           "stdcells.spice": include(stdcells),
                           "select.inc": select,
                           "loads.inc": loads_inc(design, read(DECKS / "sae.sp") + select,
                                                  "cells/aarom.spice", {f"WL{row}": "WLS"})})

    for k, rail in enumerate(rail_list):
        jobs[f"sae_{k}"] = read_job(rail, select, row)
        jobs[f"y_{k}"] = read_job(rail, zeros_select, zeros_row)
    jobs["caps"] = ("caps.sp", dict(files, **{"caps.inc": caps_inc(design, source)}))
    jobs["coupling"] = ("coupling.sp", dict(files, **{"coupling.inc": coupling_inc(design, source)}))
    for name in ("mux", "cell", "precharge"):
        jobs[name] = (f"{name}.sp", files)
    jobs["trip"] = ("trip.sp", dict(files, **{"trips.inc": trips_inc()}))

    seconds = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(simulate, out / name, deck, deck_files) for name, (deck, deck_files) in jobs.items()}
        errors = []
        for name, future in futures.items():
            try:
                seconds[name] = future.result()
            except ParamsError as error:
                errors.append(str(error))
        if errors:
            raise ParamsError("; ".join(errors))

    cell, cell_size = design.cell()
    mux = design.mux()
    pre, n_pre_rdl = design.precharge()
    blpre, n_pre_rbl = design.bitline_precharge()
    inputs, _, _ = design.sense_inverter()
    n_input = next(d for d in inputs if d.model.lower() == "sg13_lv_nmos")
    p_input = next(d for d in inputs if d.model.lower() == "sg13_lv_pmos")
    nmos_mm, pmos_mm = vt_coefficient(models, "nmos"), vt_coefficient(models, "pmos")
    # each bit's input devices' threshold sigma, from their own sizes
    sigmas = []
    for bit in range(program.BITS):
        own, _, _ = design.sense_inverter(bit)
        sigmas.append({"sigma_n": sig(sigma_vt(nmos_mm, next(d for d in own if d.model.lower() == "sg13_lv_nmos").size())),
                       "sigma_p": sig(sigma_vt(pmos_mm, next(d for d in own if d.model.lower() == "sg13_lv_pmos").size()))})

    current, off = cell_tables(out / "cell", v)
    trip_bits = [dict(table, **sigma) for table, sigma in zip(trip_tables(out / "trip", rail_list), sigmas)]
    trip_v, trip_n, trip_p = trip_bits[0]["v"], trip_bits[0]["vn"], trip_bits[0]["vp"]
    caps, tops = caps_tables(out / "caps", caps_items, v)
    coupling = coupling_table(out / "coupling", items)
    shares = {"pcb": coupling.pop("pcb", {}), "wl": coupling.pop("wl", {})}

    bitline = []
    nets = design.bitlines()
    for index, net in nets.items():
        contacted = design.n_contacted(net)
        if contacted != design.stored_zeros(index):
            raise ParamsError(f"BL{index}: {contacted} contacted cells extracted, rom/contents.hex stores "
                              f"{design.stored_zeros(index)} zeros")
        bit, column = divmod(index, program.COLUMNS)
        bitline.append({"name": f"BL{index}", "bit": bit, "column": column, "n_contacted": contacted,
                        # the columns whose selection holds this bitline at VSS
                        "held_by": design.holds(net),
                        "c_wire": sig(design.core.wire(net)), "c": caps[f"bl{index}"],
                        # extracted capacitance to each other bitline: a neighbour that falls pulls this one down
                        "c_bitlines": {f"BL{other}": sig(design.core.coupling(net, other_net))
                                       for other, other_net in nets.items()
                                       if other != index and design.core.coupling(net, other_net) > 0},
                        # and to the replica's bitline and data line, which fall in every read
                        "c_replica": {name: sig(design.core.coupling(net, design.net(name))) for name in ("RBL", "RDL")}})
    rbl, rdl = design.net("RBL"), design.net("RDL")
    on_rbl = [d for d in design.core.devices if d.touches(rbl)]
    replica = {
        "n_cells": len([d for d in on_rbl if d.gate.lower() == "rwl"]),
        "n_load": len([d for d in on_rbl if d.gate.lower() == "vss" and d.model.lower() == "sg13_lv_nmos"]),
        "n_mux": len([d for d in on_rbl if d.touches(rdl)]),
        "n_pre_rbl": n_pre_rbl, "n_pre_rdl": n_pre_rdl,
        "c_wire_rbl": sig(design.core.wire(rbl)),
        "c_rbl": caps["rbl"], "c_rdl": caps["rdl"],
        "about": "c_rbl as bitline.c (replica cells' gates at 0, PCBR at the rail, the replica mux on), "
                 "c_rdl as dataline.c (RDL precharge off, the detector, the replica mux, wire and top load)",
    }
    dataline = {}
    for item in items:
        if item.top is not None:
            dataline[item.name] = {"c_wire": sig(item.wire), "c_top": sig(tops[item.tag]), "c": caps[item.tag]}
            if item.name != "RDL":
                dataline[item.name]["c_idle"] = caps[item.tag + "i"]
                # extracted capacitance to each bitline it crosses: falling bitlines pull it down
                line_net = design.net(item.name)
                dataline[item.name]["c_bitlines"] = {
                    f"BL{index}": sig(design.core.coupling(line_net, net)) for index, net in nets.items()
                    if design.core.coupling(line_net, net) > 0}
                # to the other data lines, which fall beside it when their bits hold a 0
                dataline[item.name]["c_datalines"] = dataline_neighbours(
                    design.core, item.name, [f"DL{bit}" for bit in range(program.BITS)])
                # and to the replica's data line and bitline, which fall before SAE
                dataline[item.name]["c_rdl"] = sig(design.core.coupling(line_net, rdl))
                dataline[item.name]["c_rbl"] = sig(design.core.coupling(line_net, rbl))
    # the stored 1 that the model reads: the bitline of most contacted cells that still holds a 1
    holding = [line for line in bitline if line["n_contacted"] < program.ROWS]
    if not holding:
        raise ParamsError("no bitline stores a 1")
    most = max(line["n_contacted"] for line in holding)
    lone = [line["name"] for line in holding if line["n_contacted"] == most]
    data_lines = [f"DL{bit}" for bit in range(program.BITS)]

    result = {
        "corner": env["SIGNOFF_CORNER"],
        "vdd": vdd,
        "temp": temp,
        "rails": rail_list,
        "v": v,
        "dvt": DVT,
        "dvt_sign": "threshold shift",
        "about": "SI units (V, A, F, s), voltages from VSS. Lists follow rails, v, dvt and mux.gate in order. "
                 "dvt raises the threshold's magnitude by dvt (a weaker device): an NMOS gate source of -dvt, "
                 "a PMOS gate source of +dvt.",
        "cell": {"w": cell_size[0], "l": cell_size[1], "device": cell.line,
                 "sigma_vt": sig(sigma_vt(nmos_mm, cell_size)),
                 "gate": v, "i": current, "i_off": off,
                 "about": "drain current of a copy of the extracted cell line (its AD, PD), source and bulk at 0, "
                          "gate at each of gate (i) or at 0 (i_off), drain at v; i[dvt][gate][v], i_off[v]"},
        "mux": {"w": mux.size()[0], "l": mux.size()[1], "device": mux.line, "gate": gates,
                "i": mux_tables(out / "mux", gates, v), "sign": "bitline to data line",
                "about": "copy of the extracted mux line, bulk at 0; i[gate][vb][vd], positive from the "
                          "bitline into the data line"},
        "precharge": dict(zip(("i_off", "i_on", "bitline_on"), precharge_tables(out / "precharge", rail_list, v)),
                          w=pre.size()[0], l=pre.size()[1], device=pre.line, bitline_device=blpre.line,
                          sign="positive into the line",
                          about="data-line precharge of aarom_sense, source and bulk at the rail, drain at v, gate "
                                "at the rail (i_off[rail][v]) and at VSS (i_on[rail][v]); the extraction's bitline "
                                "precharge, gate at VSS (bitline_on[rail][v])"),
        "bitline": bitline,
        "dataline": dataline,
        "coupling": {"dl": sig(sum(coupling[k] for k in data_lines) / len(data_lines)),
                     "bl": sig(sum(coupling[k] for k in lone) / len(lone)),
                     "nets": coupling,
                     "pcb": shares["pcb"], "wl": shares["wl"],
                     "about": f"fraction of a floating net's capacitance to VDD, by ac at {F_COUPLING:.0e} Hz from "
                              "the supply, the net fed its dc from the rail through 1 kH; VDD, PCB, PCBR, PDB, SAE and "
                              "the selected Y move with the supply, VSS, WL, RWL, SAEB and the other Ys stay, other "
                              "bitlines and data lines stay at the rail. dl: the mean of DL0 to DL3; bl: the mean of "
                              f"the lone-1 bitlines ({', '.join(lone)}); nets: each net's own"},
        "trip": {"v": trip_v, "vn": trip_n, "vp": trip_p, "bits": trip_bits,
                 "sigma_n": sig(sigma_vt(nmos_mm, n_input.size())),
                 "sigma_p": sig(sigma_vt(pmos_mm, p_input.size())),
                 "about": "input where the output equals the input, on copies of each bit's clocked inverter "
                          "(SAE at the rail, SAEB at 0): bits[k] bit k's, with its input devices' sigma_n and sigma_p, v, vn and vp bit 0's (the detector's, "
                          "a copy of it); vn[dvt][rail] with the NMOS input shifted, vp[dvt][rail] with the PMOS "
                          "input shifted"},
        "sae": dict(sae_tables([out / f"sae_{k}" for k in range(len(rail_list))], rail_list, word),
                    word=address, row=row,
                    y_word=zeros_address,
                    y_sag=y_tables([out / f"y_{k}" for k in range(len(rail_list))], rail_list,
                                   zeros_address % program.COLUMNS),
                    about="one read of the extracted core, control, row decoder and sense row with a kit buffer on "
                          "CLK, of the word with the most stored 1s (word, row), its column's Y high, at a static "
                          "rail: t_rwl CLK to RWL, t_sae RWL to SAE, t_pdb CLK to PDB, "
                          "all rising at half the rail; width SAE at half the rail; kick the largest of the data "
                          "lines' kicks, each line's least value while SAE is above half the rail less its value as "
                          "SAE rises through a tenth of it, kick_lines[rail][bit] each line's; release_lines[rail][bit] each line's "
                          "change from the CLK rise to RWL's rise (the precharge's release); the sense latches start "
                          "from a 0, so each output flips at SAE; wl_shape[rail][k] and rwl_shape[rail][k] the chosen data wordline and RWL "
                          "as a fraction of the rail at shape_t[k] from RWL's rise; y_sag[rail][k] the selected Y less the rail "
                          "at shape_t[k], in a read of the word with the most stored 0s (y_word), from the same deck"),
        "replica": replica,
        "includes": {
            "bitline.c": "ac at 1 MHz on copies of the extracted device lines on the net: contacted cells with "
                         "gates at 0, the bitline precharge off (gate at the rail), the mux with its Y at the rail "
                         "and its data line at the same voltage, and every extracted capacitor on the net to a "
                         "held node; bitline is a list, one entry a data bitline",
            "dataline.c": "ac at 1 MHz on copies: the extracted mux devices (Y0 at the rail, Y1 to Y3 at 0, "
                          "bitlines at the same voltage), every extracted capacitor on the net, the data-line "
                          "precharge off and bit k's clocked inverter with SAE high from aarom_sense (for RDL, "
                          "the RDL precharge and the detector from aarom_ctrl, the replica mux from the core), "
                          "and the top cell's cparasitic wire load (c_top, as simulated at the corner)",
            "c_wire": "the sum of the extracted capacitors with a terminal on the net, coupling capacitors included",
        },
        "seconds": {name: round(value, 2) for name, value in seconds.items()},
    }
    check(result)
    return result


def check(value, where="params"):
    """Every figure present and finite."""
    if value is None:
        raise ParamsError(f"{where} is missing")
    if isinstance(value, float) and not math.isfinite(value):
        raise ParamsError(f"{where} is not finite")
    if isinstance(value, dict):
        for key, item in value.items():
            check(item, f"{where}.{key}")
    if isinstance(value, list):
        # a bitline that no column holds has an empty list of holds
        if not value and not where.endswith(".held_by"):
            raise ParamsError(f"{where} is empty")
        for index, item in enumerate(value):
            check(item, f"{where}[{index}]")


def main():
    start = time.monotonic()
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ParamsError("SIGNOFF_DIR is not set")
        out = pathlib.Path(os.environ["SIGNOFF_DIR"])
        result = measure(out / "params")
        (out / "params.json").write_text(json.dumps(result, indent=1) + "\n")
    except (ParamsError, NetlistError, WaveError) as error:
        print(f"params.py: {error}", file=sys.stderr)
        return 1
    cpu = os.times()
    mid = result["v"].index(round(round(result["vdd"] / 2 / V_STEP) * V_STEP, 10))
    nominal = result["rails"].index(result["vdd"])
    zero = DVT.index(0.0)
    print(f"cell_i_half_ua = {result['cell']['i'][zero][nominal][mid] * 1e6:.3f}")
    print(f"trip_mv = {result['trip']['v'][nominal] * 1e3:.1f}")
    print(f"t_sae_ps = {result['sae']['t_sae'][nominal] * 1e12:.1f}")
    print(f"c_dl0_half_ff = {result['dataline']['DL0']['c'][mid] * 1e15:.3f}")
    print(f"params_cpu_s = {cpu.children_user + cpu.children_system:.1f}")
    print(f"params_wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
