"""Reading SPICE netlists: subcircuits, device lines, capacitors and device copies."""
import math
import re

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with its scale letter: 0.136p, 76f, 1.48u, 5.679e-17, 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


class Element:
    """One element line: name, nets, the model or subcircuit it instantiates, and its parameters."""

    def __init__(self, line):
        fields = line.split()
        params = [f for f in fields[1:] if "=" in f]
        plain = [f for f in fields[1:] if "=" not in f]
        if not plain:
            raise NetlistError(f"no nets in {line!r}")
        self.line = line
        self.name = fields[0]
        self.params = {}
        for field in params:
            key, _, value = field.partition("=")
            self.params[key.lower()] = value
        if self.name[0] in "cC":
            if len(plain) != 3:
                raise NetlistError(f"a capacitor needs two nets and a value: {line!r}")
            self.nets = plain[:2]
            self.model = None
            self.value = number(plain[2])
        else:
            self.nets = plain[:-1]
            self.model = plain[-1]
            self.value = None

    @property
    def is_mos(self):
        return self.model is not None and self.model.lower() in MOS and len(self.nets) == 4

    @property
    def channel(self):
        """The two diffusion nets of a MOS device."""
        return [self.nets[0], self.nets[2]]

    @property
    def gate(self):
        return self.nets[1]

    def size(self):
        """W and L of a MOS device, in metres."""
        try:
            return number(self.params["w"]), number(self.params["l"])
        except KeyError as missing:
            raise NetlistError(f"{self.name}: no {missing} in {self.line!r}") from None

    def touches(self, net):
        return any(n.lower() == net.lower() for n in self.nets)


class Subckt:
    def __init__(self, name, ports, elements):
        self.name = name
        self.ports = ports
        self.elements = elements

    @property
    def devices(self):
        return [e for e in self.elements if e.is_mos]

    @property
    def capacitors(self):
        return [e for e in self.elements if e.model is None]

    def nets(self):
        found = {}
        for element in self.elements:
            for net in element.nets:
                found.setdefault(net.lower(), net)
        return found

    def has_net(self, net):
        return net.lower() in self.nets()

    def coupling(self, net, other):
        """Sum of the capacitors between `net` and `other`, in farads (0 when there is none)."""
        a, b = net.lower(), other.lower()
        return sum(cap.value for cap in self.capacitors
                   if sorted(n.lower() for n in cap.nets) == sorted((a, b)))

    def wire(self, net):
        """Sum of the capacitors with a terminal on `net` (to any other net), in farads."""
        if not self.has_net(net):
            raise NetlistError(f"{self.name}: no net {net}")
        total = 0.0
        count = 0
        for cap in self.capacitors:
            ends = [n.lower() for n in cap.nets]
            if ends.count(net.lower()) == 1:
                total += cap.value
                count += 1
        if count == 0:
            raise NetlistError(f"{self.name}: no extracted capacitor on {net}")
        return total


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckts(text):
    """Every subcircuit of a netlist, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current.name} has no .ends")
            fields = line.split()
            if len(fields) < 3:
                raise NetlistError(f"garbled subcircuit line {line!r}")
            ports = [f for f in fields[2:] if "=" not in f]
            current = Subckt(fields[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current.name.lower()] = current
            current = None
        elif current is not None and not word.startswith("."):
            current.elements.append(Element(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


def subckt(text, name, source="netlist"):
    found = subckts(text)
    if name.lower() not in found:
        raise NetlistError(f"{source}: no subcircuit {name}")
    return found[name.lower()]


def copy_line(device, name, mapping):
    """A device line with its nets renamed by `mapping` (lower-case net to node)."""
    nets = []
    for net in device.nets:
        if net.lower() not in mapping:
            raise NetlistError(f"{device.name}: no node for net {net}")
        nets.append(mapping[net.lower()])
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"{name} {' '.join(nets)} {device.model} {params}".rstrip()


def neighbourhood(block, net, bias):
    """The devices of `block` that load `net`: those with any terminal on it, and those with a
    diffusion on a net that the first reach through their own diffusions, unless that net has a
    bias. Returns the devices and the nets left without a bias (the copy's own nodes)."""
    first = [d for d in block.devices if d.touches(net)]
    if not first:
        raise NetlistError(f"{block.name}: no device on {net}")
    inner = set()
    for device in first:
        for end in device.channel:
            if end.lower() != net.lower() and bias(end) is None:
                inner.add(end.lower())
    second = [d for d in block.devices if d not in first and any(e.lower() in inner for e in d.channel)]
    devices = first + second
    own = set()
    for device in devices:
        for end in device.nets:
            if end.lower() != net.lower() and bias(end) is None:
                own.add(end.lower())
    driven = {e.lower() for d in devices for e in d.channel}
    floating = sorted(n for n in own if n not in driven)
    if floating:
        raise NetlistError(f"{block.name}: copy around {net} leaves {', '.join(floating)} without a bias or a driver")
    return devices, sorted(own)


def copies(block, net, node, bias, tag):
    """Device lines of the neighbourhood of `net` in `block`, `net` on `node`, every other net on
    bias(net), the copy's own nets on private nodes named after `tag`."""
    devices, own = neighbourhood(block, net, bias)
    mapping = {net.lower(): node}
    for device in devices:
        for end in device.nets:
            key = end.lower()
            if key in mapping:
                continue
            mapping[key] = bias(end) if bias(end) is not None else f"{tag}_{key}"
    return [copy_line(device, f"x{tag}_{device.name}", mapping) for device in devices]
