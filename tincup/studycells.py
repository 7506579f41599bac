import math

from tincup.spice import KIT_DEVICES, NetlistError, number, split_instance, subcircuits

# Study parameters of each schematic device, by the stem of its name (XMACCESS_D is MACCESS)
ROLES = {"MACCESS": ("wax", "lax"), "MUP": ("wpu", "lpu"), "MDOWN": ("wpd", "lpd"),
         "MDATA": ("wcd", "lcmp"), "MSEARCH": ("wcs", "lcmp")}
CELLS = ("tincup_store", "tincup_compare", "tincup_bit")
HALF_PORTS = {"DB": "in", "D": "out", "BL": "bl", "WL": "wl", "VDD": "vdd", "VGND": "vgnd", "VSS": "vss"}
SIZE_MATCH = 1e-6


def role(name):
    stem = name[1:].split("_")[0].upper()
    if stem not in ROLES:
        raise NetlistError(f"{name} has no study parameter; the device names must start with one of {sorted(ROLES)}")
    return ROLES[stem]


def parameterised_line(line, chosen):
    """A kit device's line with w and l turned into study parameters, once its sizes are the chosen ones."""
    words = line.split()
    nets, model, parameters = split_instance(words[1:])
    if model not in KIT_DEVICES:
        return line
    width, length = role(words[0])
    for key, name in (("w", width), ("l", length)):
        if key not in parameters:
            raise NetlistError(f"{words[0]} has no {key}")
        drawn = number(parameters[key]) * 1e6
        if not math.isclose(drawn, chosen[name], rel_tol=SIZE_MATCH):
            raise NetlistError(f"{words[0]} has {key}={parameters[key]} in the schematic, but the study's chosen "
                               f"{name} is {chosen[name]:g} um")
        parameters[key] = "{" + name + "}"
    return " ".join([words[0], *nets, model, *(f"{key}={value}" for key, value in parameters.items())])


def half(store):
    """The three devices of the store on its node D, as the butterfly's half inverter."""
    lines = []
    for line in store.lines:
        words = line.split()
        nets, model, parameters = split_instance(words[1:])
        if model in KIT_DEVICES and "D" in (nets[0], nets[2]):
            if any(net not in HALF_PORTS for net in nets):
                raise NetlistError(f"{words[0]} on D reaches a net that the half inverter has no port for")
            lines.append(" ".join([words[0], *(HALF_PORTS[net] for net in nets), model,
                                   *(f"{key}={value}" for key, value in parameters.items())]))
    if len(lines) != 3:
        raise NetlistError(f"tincup_store has {len(lines)} devices on D, a half inverter has 3")
    return lines


def study_cells(text, chosen):
    """The study's cells from the xschem netlist of tincup_bit, with every size a parameter.

    `chosen` gives each parameter of ROLES in um. A schematic size that isn't the chosen one is an error,
    so the study can't quietly run another circuit than the one drawn."""
    cells = subcircuits(text)
    missing = [name for name in CELLS if name not in cells]
    if missing:
        raise NetlistError(f"the netlist has no {', '.join(missing)}")
    out = []
    for name in CELLS:
        cell = cells[name]
        out += [f".subckt {name} {' '.join(cell.ports)}", *(parameterised_line(line, chosen) for line in cell.lines),
                ".ends", ""]
    half_lines = [parameterised_line(line, chosen) for line in half(cells["tincup_store"])]
    out += [f".subckt halfinv {' '.join(HALF_PORTS.values())}", *half_lines, ".ends"]
    return "\n".join(out) + "\n"
