"""SPICE subcircuits read for device counts and areas, and the synthesized table written as one."""
import pathlib
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
# the kit's devices that are not transistors
KIT_OTHERS = {"cparasitic", "rparasitic", "cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil", "dantenna", "dpantenna",
              "ntap1", "ptap1", "sg13_hv_svaricap"}

# contacted source and drain beside each gate: 0.34 um of diffusion a side, the end
# diffusion the kit's extraction gives a 0.3 um wide array device (ad = 0.102 pf)
DIFFUSION_UM = 2 * 0.34

# estimated wire of a synthesized net: about 6.7 um, and 3.3 um more for each input pin it reaches
WIRE_BASE_UM = 20 / 3
WIRE_PER_PIN_UM = 10 / 3

# 0.3 ff/um, what a Metal2 wire of the drawn core extracts to; aarom's top cell loads its wires
# between blocks at this rate, so the table's nets are loaded at it too
WIRE_F_PER_UM = 0.3e-15


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a value: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(*paths):
    """Every .subckt in the files: name -> (ports, instances), an instance being
    (name, nodes, model, parameters)."""
    found = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path.read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                found[current] = ([port for port in fields[2:] if "=" not in port], [])
            elif keyword.startswith(".ends"):
                current = None
            elif current and keyword[0] == "x":
                positional = [field for field in fields[1:] if "=" not in field]
                parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
                found[current][1].append((fields[0], positional[:-1], positional[-1].lower(), parameters))
    if not found:
        raise NetlistError(f"no subcircuit in {', '.join(map(str, paths))}")
    return found


def devices(top, library):
    """Every MOS device under `top`, flattened: a list of (model, w, l) in metres.

    A device of m=N counts N times; one of ng fingers counts once, at its whole width w.
    """
    top = top.lower()
    if top not in library:
        raise NetlistError(f"no subcircuit {top}")
    flat = []
    for name, _, model, parameters in library[top][1]:
        if MOS.match(model):
            copies = value(parameters.get("m", "1"))
            if copies < 1 or copies != int(copies):
                raise NetlistError(f"{top}: {name} has m={parameters['m']}, not a whole count")
            flat += [(model, value(parameters["w"]), value(parameters["l"]))] * int(copies)
        elif model in library:
            flat += devices(model, library)
        elif model not in KIT_OTHERS:
            raise NetlistError(f"{top}: no subcircuit {model}")
    return flat


def device_area_um2(flat):
    """Gate area plus DIFFUSION_UM of source and drain along each device's width."""
    return sum(w * 1e6 * (l * 1e6 + DIFFUSION_UM) for _, w, l in flat)


def wire_load_f(pins):
    """The estimated load of a net that drives `pins` cell inputs, in farads."""
    return (WIRE_BASE_UM + WIRE_PER_PIN_UM * pins) * WIRE_F_PER_UM


def table_spice(module, name, ports, library, generator):
    """A Yosys JSON module mapped to kit cells, as a SPICE subcircuit with a wire load on every net."""
    names = {}
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if port not in module["ports"] or len(module["ports"][port]["bits"]) != 1:
            raise NetlistError(f"port {port} is not a one-bit port of the synthesized module")
        names[module["ports"][port]["bits"][0]] = port
    for net, entry in sorted(module["netnames"].items()):
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"net {net} is tied to the constant {bit!r}; map constants to tie cells")
            if bit not in names and not entry["hide_name"]:
                names[bit] = re.sub(r"\W", "_", net) + (f"_{index}" if len(entry["bits"]) > 1 else "")

    lines = [f"* {name}: generated by {generator}, do not edit\n", f".subckt {name} {' '.join(ports)}\n"]
    pins = {}
    for instance, cell in sorted(module["cells"].items(), key=lambda item: item[0]):
        kind = cell["type"].lower()
        if kind not in library:
            raise NetlistError(f"cell {kind} has no subcircuit in the kit's netlist")
        nodes = []
        for pin in library[kind][0]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            if pin not in cell["connections"]:
                raise NetlistError(f"{instance}: pin {pin} of {kind} is not connected")
            bit = cell["connections"][pin][0]
            if isinstance(bit, str):
                raise NetlistError(f"{instance}: pin {pin} tied to the constant {bit!r}")
            names.setdefault(bit, f"n{bit}")
            nodes.append(names[bit])
            if cell.get("port_directions", {}).get(pin) == "input":
                pins[bit] = pins.get(bit, 0) + 1
        if "port_directions" not in cell:
            raise NetlistError(f"{instance}: no pin directions; read the Liberty before writing the netlist")
        label = re.sub(r"\W", "_", instance.split("$")[-1]).strip("_")
        lines.append(f"x{label} {' '.join(nodes)} {kind}\n")

    lines.append(f"* wire loads: {WIRE_BASE_UM:.1f} um a net and {WIRE_PER_PIN_UM:.1f} um for each input pin it drives, "
                 f"at {WIRE_F_PER_UM * 1e15:.2f} ff/um\n")
    for bit in sorted(names, key=lambda bit: names[bit]):
        load = wire_load_f(pins.get(bit, 0))
        lines.append(f"xw_{names[bit]} {names[bit]} VSS cparasitic c={load * 1e15:.1f}f\n")
    lines.append(f".ends {name}\n")
    return "".join(lines)
