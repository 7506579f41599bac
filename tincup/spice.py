import re
from dataclasses import dataclass, field

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICE_PARAMETERS = ("w", "l", "m")
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?")


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def number(text):
    """A SPICE value such as 0.25f, 1.5e-15 or 2meg."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"cannot read {text!r} as a SPICE value")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def logical_lines(text):
    """Source lines with continuations joined, comments, blank lines and xschem's notes dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt of a netlist by name. Lines outside a subcircuit are not allowed."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside .subckt {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open .subckt")
            if current.name in found:
                raise NetlistError(f".subckt {current.name} is defined twice")
            found[current.name] = current
            current = None
        elif keyword in (".end", ".param"):
            continue
        elif current is None:
            raise NetlistError(f"line outside any .subckt: '{line}'")
        else:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found


def split_instance(words):
    """(nets, model, parameters) of an X line's words after its name."""
    nets, parameters = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            nets.append(word)
    if len(nets) < 2:
        raise NetlistError(f"instance with no nets: '{' '.join(words)}'")
    return nets[:-1], nets[-1], parameters


def flatten(cells, top, prefix="", connect=None):
    """Kit devices of `top`, flattened, as (name, model, [d, g, s, b], parameters)."""
    if top not in cells:
        raise NetlistError(f"no .subckt {top}")
    cell = cells[top]
    connect = connect or {port: port for port in cell.ports}

    def net(name):
        return connect.get(name, prefix + name)

    devices = []
    for line in cell.lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind != "X":
            raise NetlistError(f"only kit devices and subcircuits can be flattened, not '{line}'")
        nets, model, parameters = split_instance(words[1:])
        path = prefix + words[0]
        if model in KIT_DEVICES:
            if len(nets) != 4:
                raise NetlistError(f"{words[0]} has {len(nets)} terminals, a MOS device has 4")
            devices.append((path, model, [net(name) for name in nets], parameters))
        elif model in cells:
            inner = cells[model]
            if len(nets) != len(inner.ports):
                raise NetlistError(f"{words[0]} gives {len(nets)} nets to {model}, which has {len(inner.ports)} ports")
            mapping = {port: net(name) for port, name in zip(inner.ports, nets)}
            devices += flatten(cells, model, path + "_", mapping)
        else:
            raise NetlistError(f"{words[0]} instantiates {model}, which is neither a kit device nor in the netlist")
    return devices


def lvs_form(text, top):
    """The netlist of `top` as the kit's KLayout LVS reads it: flat, with every device an M line."""
    cells = subcircuits(text)
    devices = flatten(cells, top)
    if not devices:
        raise NetlistError(f"{top} holds no device")
    lines = [f"* {top}, flattened for the kit's KLayout LVS", f".subckt {top} {' '.join(cells[top].ports)}"]
    for path, model, nets, parameters in devices:
        values = [f"{key}={parameters[key]}" for key in DEVICE_PARAMETERS if key in parameters]
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{path} has no w or l")
        lines.append(" ".join([f"M{path}", *nets, model, *values]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def device_nets(text, top):
    """Nets of a flat netlist that a device or capacitor touches."""
    ports, nets = nets_of(text, top)
    used = set()
    for line in subcircuits(text)[top].lines:
        words = line.split()
        kind = words[0][0].upper()
        used.update(split_instance(words[1:])[0] if kind in "MX" else words[1:3])
    return [net for net in nets if net in used]


def nets_of(text, top):
    """Port list and every net of `top` in a flat netlist, in order of first use."""
    cell = subcircuits(text)[top]
    seen = dict.fromkeys(cell.ports)
    for line in cell.lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "MX":
            nets, _, _ = split_instance(words[1:])
        elif kind in "CRL":
            nets = words[1:3]
        else:
            raise NetlistError(f"cannot read the nets of '{line}'")
        seen.update(dict.fromkeys(nets))
    return cell.ports, list(seen)



def cell_with_ports(text, name, ports):
    """The .subckt `name` of a netlist, which must have exactly these ports in this order."""
    try:
        cells = subcircuits(text)
    except NetlistError as error:
        raise NetlistError(f"cannot read the netlist ({error})") from None
    if name not in cells:
        raise NetlistError(f"the netlist has no .subckt {name}")
    cell = cells[name]
    if [port.upper() for port in cell.ports] != [port.upper() for port in ports]:
        raise NetlistError(f"{name} has the ports {' '.join(cell.ports)}, not {' '.join(ports)}, which the bench drives")
    return cell


def extracted_devices(text, name, ports):
    """An extracted cell, its kit devices as (name, nets, model, parameters) and its capacitors as
    (name, net, net, farads), with every net in upper case."""
    cell = cell_with_ports(text, name, ports)
    devices, capacitors = [], []
    for line in cell.lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nets, model, parameters = split_instance(words[1:])
            if model not in KIT_DEVICES or len(nets) != 4:
                raise NetlistError(f"{name}: not a kit MOS device: '{line}'")
            devices.append((words[0], [net.upper() for net in nets], model, parameters))
        elif kind == "C" and len(words) == 4:
            capacitors.append((words[0], words[1].upper(), words[2].upper(), number(words[3])))
        else:
            raise NetlistError(f"{name} holds only kit devices and capacitors, not '{line}'")
    return cell, devices, capacitors
