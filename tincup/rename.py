import re

from .spice import NetlistError, device_nets, logical_lines, nets_of

ESCAPE = re.compile(r"\\(.)")


def unescape(name):
    return ESCAPE.sub(r"\1", name)


def read_xref(text):
    """Net pairs of a cross-reference table: one 'LAYOUT SCHEMATIC' pair a line, '-' for no partner."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise NetlistError(f"cross-reference line {number} is not 'LAYOUT SCHEMATIC': '{line}'")
        pairs.append(tuple(None if word == "-" else word for word in words))
    if not pairs:
        raise NetlistError("the cross-reference holds no net pair")
    return pairs


def write_xref(pairs):
    return "".join(f"{layout or '-'} {schematic or '-'}\n" for layout, schematic in pairs)


def xref_from_lvsdb(path, cell):
    """Net pairs of `cell` from a KLayout LVS database, which must report a match."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise NetlistError(f"cannot read the LVS database {path}: {error}") from None
    xref = lvs.xref()
    if xref is None:
        raise NetlistError(f"{path} holds no cross-reference")
    for circuits in xref.each_circuit_pair():
        layout = circuits.first()
        if layout is None or layout.name != cell:
            continue
        if circuits.status() != db.NetlistCrossReference.Match:
            raise NetlistError(f"KLayout LVS of {cell} does not match ({circuits.status()})")
        pairs = []
        for nets in xref.each_net_pair(circuits):
            if nets.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                raise NetlistError(f"net {nets.first() and nets.first().expanded_name()} of {cell} does not match")
            pairs.append(tuple(net.expanded_name() if net is not None else None for net in (nets.first(), nets.second())))
        return pairs
    raise NetlistError(f"{path} has no circuit {cell}")


def net_map(pairs, schematic_nets):
    """Layout net to schematic net, with the schematic's own spelling, one to one."""
    spelling = {}
    for name in schematic_nets:
        if name.upper() in spelling:
            raise NetlistError(f"schematic nets {spelling[name.upper()]} and {name} differ only in case")
        spelling[name.upper()] = name

    mapping, taken = {}, {}
    for layout, schematic in pairs:
        if layout is None:
            raise NetlistError(f"schematic net {schematic} has no layout net")
        if schematic is None:
            raise NetlistError(f"layout net {layout} has no schematic net")
        if schematic.upper() not in spelling:
            raise NetlistError(f"the cross-reference names {schematic}, which the schematic does not have")
        name = spelling[schematic.upper()]
        if name in taken and taken[name] != layout:
            raise NetlistError(f"layout nets {taken[name]} and {layout} both map to {name}")
        if layout in mapping and mapping[layout] != name:
            raise NetlistError(f"layout net {layout} maps to both {mapping[layout]} and {name}")
        mapping[layout], taken[name] = name, layout

    missing = [name for name in schematic_nets if name not in taken]
    if missing:
        raise NetlistError(f"schematic nets with no layout net: {', '.join(missing)}")
    return mapping


def rename(extracted, cell, pairs, schematic):
    """The extracted netlist of `cell` with every net named as in the flat schematic and its port order."""
    ports, schematic_nets = nets_of(schematic, cell)

    # A port that no device touches (the rails of a cell whose devices are all NMOS) has no partner in
    # the LVS database. The extraction names its net from the port's label, which the check below finds.
    used = set(device_nets(schematic, cell))
    idle = {port.upper(): port for port in ports if port not in used}
    pairs = [(layout, net) for layout, net in pairs if not (layout is None and net and net.upper() in idle)]
    mapping = net_map(pairs, [net for net in schematic_nets if net.upper() not in idle])
    for port in idle.values():
        if port in mapping.values():
            raise NetlistError(f"port {port} touches no device but the cross-reference maps a net to it")
        mapping[port] = port

    def net(name):
        name = unescape(name)
        if name not in mapping:
            raise NetlistError(f"extracted net {name} is not in the cross-reference")
        return mapping[name]

    body, inside, found = [], False, False
    for line in logical_lines(extracted):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                found = True
                for port in words[2:]:
                    net(port)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword == ".end":
            continue
        kind = words[0][0].upper()
        if kind == "X":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            rest = words[1 + len(nets):]
            body.append(" ".join([words[0], *map(net, nets), *rest]))
        elif kind in "CR":
            body.append(" ".join([words[0], net(words[1]), net(words[2]), *words[3:]]))
        else:
            raise NetlistError(f"cannot rename the nets of '{line}'")
    if not found:
        raise NetlistError(f"the extracted netlist has no .subckt {cell}")
    if not body:
        raise NetlistError(f"the extracted {cell} is empty")

    used = {word for line in body for word in line.split()}
    lost = [port for port in ports if port not in used]
    if lost:
        raise NetlistError(f"ports that touch nothing in the extraction: {', '.join(lost)}")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *body, ".ends"]) + "\n"
