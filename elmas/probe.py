"""Loop-break probes and held nodes inserted into a cell's netlist."""


class ProbeError(ValueError):
    """The netlist does not have the subcircuit, device or node the probe needs."""

def _join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines

def _subckt_span(lines, name):
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise ProbeError("subcircuit %s is defined twice" % name)
            start = number
        elif start is not None and words and words[0].lower() == ".ends":
            return start, number
    raise ProbeError("no subcircuit %s in the netlist" % name)

def insert_probe(netlist, subckt, node, drivers, prefix="probe"):
    """Break `node` of `subckt` between its `drivers` and the rest of its loads.

    The drivers' terminals on `node` move to a new node NODE_drive. A series source
    V{prefix} (NODE to NODE_drive, ac {PREFIX_vac}) and a shunt source I{prefix} into NODE_drive
    (ac {PREFIX_iac}) carry the two injections. The parameters are left to the deck.
    """
    lines = _join_continuations(netlist)
    start, end = _subckt_span(lines, subckt)
    drive = node + "_drive"
    found = set()
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0].upper() not in {d.upper() for d in drivers}:
            continue
        terminals = [w for w in words[1:] if "=" not in w]
        # MOS subcircuit lines: drain gate source bulk, then the model
        if len(terminals) < 5:
            raise ProbeError("%s is not a four-terminal device line" % words[0])
        pins = words[1:5]
        for pin in (0, 2):
            if pins[pin] == node:
                pins[pin] = drive
                found.add(words[0].upper())
        words[1:5] = pins
        lines[number] = " ".join(words)
    missing = {d.upper() for d in drivers} - found
    if missing:
        raise ProbeError("devices %s do not drive %s in %s" % (", ".join(sorted(missing)), node, subckt))
    uses = [l for l in lines[start + 1:end] if node in l.split()[1:]]
    if not uses:
        raise ProbeError("node %s has no load left in %s" % (node, subckt))
    lines[end:end] = [
        "v%s %s %s dc 0 ac {%s_vac}" % (prefix, node, drive, prefix),
        "i%s 0 %s dc 0 ac {%s_iac}" % (prefix, drive, prefix),
    ]
    return "\n".join(lines) + "\n"

def hold_nodes(netlist, subckt, nodes):
    """Force held nodes of `subckt` to parameters HOLD_NODE through 1 ohm, as a held
    capacitor is during an AC run. The parameters are left to the deck."""
    lines = _join_continuations(netlist)
    start, end = _subckt_span(lines, subckt)
    body = " ".join(lines[start + 1:end]).split()
    extra = []
    for node in nodes:
        if node not in body:
            raise ProbeError("node %s is not in %s" % (node, subckt))
        extra.append("rhold_%s %s hold_%s 1" % (node, node, node))
        extra.append("vhold_%s hold_%s 0 {hold_%s}" % (node, node, node))
    lines[end:end] = extra
    return "\n".join(lines) + "\n"

def _subckt_lines(netlist, name):
    lines = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise ProbeError("no subcircuit %s in the netlist" % name)


def switches_on(netlist, subckt, node, gates):
    """MOS devices of `subckt` with drain or source on `node` and gate on one of `gates`.

    Names are looked up by connection, because an extracted netlist numbers its devices anew.
    """
    found = []
    wanted = {gate.lower() for gate in gates}
    for line in _subckt_lines(netlist, subckt):
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 6 or not words[0][0] in "xXmM" or "mos" not in words[5].lower():
            continue
        drain, gate, source = words[1:4]
        if gate.lower() in wanted and node.lower() in (drain.lower(), source.lower()):
            found.append(words[0])
    if not found:
        raise ProbeError("no switch with its gate on %s reaches %s in %s"
                         % ("/".join(gates), node, subckt))
    return found


def spelled(netlist, subckt, node):
    """The node's name as the netlist spells it; an extracted netlist writes inner nets in lower case."""
    for line in _subckt_lines(netlist, subckt):
        for word in line.split()[1:]:
            if word.lower() == node.lower():
                return word
    raise ProbeError("no node %s in %s" % (node, subckt))
