"""Row-merged netlist of the switch from Magic's hierarchical extraction."""

import argparse
import re
import sys
from collections import defaultdict

ROW = re.compile(r"row(\d+)(?:_\w+)?$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GROUND = ("sub", "0", "gnd")
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")


class MergeError(ValueError):
    """The extraction cannot be read or merged."""


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError("not a number: %r" % text)
    return float(match[1]) * SCALE[match[2]]


def cards(text):
    lines = []
    for line in text.splitlines():
        line = line.split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line starts the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_spice(text):
    """Subcircuits as {name: (ports, devices, capacitors, instances)}."""
    circuits, current = {}, None
    for line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise MergeError("unexpected .subckt: %s" % line)
            current = words[1].lower()
            circuits[current] = (words[2:], [], [], [])
        elif head == ".ends":
            if current is None:
                raise MergeError(".ends outside a subcircuit")
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise MergeError("element outside a subcircuit: %s" % line)
        else:
            _, devices, capacitors, instances = circuits[current]
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if head.startswith("c") and len(nodes) == 3:
                capacitors.append((nodes[0], nodes[1], number(nodes[2])))
            elif head.startswith("x") and nodes and MOS.fullmatch(nodes[-1].lower()):
                if len(nodes) != 5 or "w" not in values or "l" not in values:
                    raise MergeError("a transistor needs four nodes, w and l: %s" % line)
                devices.append((words[0], nodes[:4], nodes[4], values))
            elif head.startswith("x") and len(nodes) >= 2:
                instances.append((words[0][1:], nodes[:-1], nodes[-1].lower()))
            else:
                raise MergeError("unknown element: %s" % line)
    if current is not None:
        raise MergeError(".subckt %s has no .ends" % current)
    return circuits


def read_merges(text):
    """Net names that the extraction joined, from the top cell's .ext merge lines."""
    return [tuple(re.findall(r'"([^"]+)"', line)[:2]) for line in text.splitlines() if line.startswith("merge ")]


class Nets:
    def __init__(self, pairs):
        self.parent = {}
        for a, b in pairs:
            self.parent[self.find(a)] = self.find(b)

    def find(self, net):
        while net in self.parent:
            net = self.parent[net]
        return net


def flatten(circuits, top):
    """Every transistor and capacitor of the top cell, on the top cell's nets, each transistor with its instance."""
    if top not in circuits:
        raise MergeError("no .subckt %s" % top)
    _, devices, capacitors, instances = circuits[top]
    flat = [("", name, nodes, model, values) for name, nodes, model, values in devices]
    caps = list(capacitors)
    for instance, nodes, cell in instances:
        if cell not in circuits:
            raise MergeError("%s instantiates %s, which is not defined" % (instance, cell))
        ports, inner, inner_caps, nested = circuits[cell]
        if nested:
            raise MergeError("%s holds instances of its own" % cell)
        if len(ports) != len(nodes):
            raise MergeError("%s has %d nodes for the %d ports of %s" % (instance, len(nodes), len(ports), cell))
        outer = dict(zip(ports, nodes))
        local = lambda net: outer.get(net, "%s/%s" % (instance, net))
        flat += [(instance, name, [local(n) for n in terms], model, values) for name, terms, model, values in inner]
        caps += [(local(a), local(b), farads) for a, b, farads in inner_caps]
    return flat, caps


def merge(spice, ext, top, ports):
    """The netlist text with each row's fingers as one device and the other fingers kept apart."""
    circuits = read_spice(spice)
    flat, caps = flatten(circuits, top.lower())
    if not flat:
        raise MergeError("the extraction holds no transistor")
    nets = Nets(read_merges(ext))
    known = {nets.find(n) for _, _, nodes, _, _ in flat for n in nodes} | {nets.find(n) for a, b, _ in caps for n in (a, b)}
    names = {}
    for port in ports:
        root = nets.find(port)
        if root not in known:
            raise MergeError("the port %s is on no extracted net" % port)
        names.setdefault(root, port)
    name = lambda net: "0" if net.lower() in GROUND else names.get(nets.find(net), nets.find(net).replace("/", "_"))

    rows, kept = defaultdict(list), []
    for instance, device, nodes, model, values in flat:
        drain, gate, source, body = (name(n) for n in nodes)
        match = ROW.match(instance)
        if match:
            rows[int(match[1])].append((drain, gate, source, body, model, values))
        else:
            kept.append(("X%s_%s" % (instance, device) if instance else "X" + device, drain, gate, source, body, model, values))

    lines = ["* %s, rows merged from Magic's extraction by elmas.merge" % top, ".subckt %s %s" % (top, " ".join(ports))]
    for row in sorted(rows):
        lines.append(merged_row(row, rows[row]))
    for device, drain, gate, source, body, model, values in kept:
        lines.append("%s %s %s %s %s %s %s" % (device, drain, gate, source, body, model, sizes(values)))
    roots = {}
    for port in ports:
        first = roots.setdefault(nets.find(port), port)
        if first != port:
            lines.append("Rtie_%s %s %s 1m" % (port, port, first))
    totals = defaultdict(float)
    for a, b, farads in caps:
        a, b = sorted((name(a), name(b)))
        if a != b:
            totals[a, b] += farads
    lines += ["Cw%d %s %s %.6g" % (n, a, b, farads) for n, ((a, b), farads) in enumerate(sorted(totals.items())) if farads > 0]
    lines.append(".ends %s" % top)
    return "\n".join(lines) + "\n"


def sizes(values):
    return " ".join("%s=%s" % (key, values[key]) for key in ("w", "l", "ad", "as", "pd", "ps") if key in values)


def merged_row(row, fingers):
    """One device of all the fingers of a row, which must share their nets and sizes."""
    gates, bodies, models = {f[1] for f in fingers}, {f[3] for f in fingers}, {f[4] for f in fingers}
    ends = {frozenset((f[0], f[2])) for f in fingers}
    widths = {number(f[5]["w"]) for f in fingers}
    lengths = {number(f[5]["l"]) for f in fingers}
    if len(gates) != 1 or len(bodies) != 1 or len(models) != 1 or len(ends) != 1 or len(next(iter(ends))) != 2:
        raise MergeError("the fingers of row %d are not all on the same nets" % row)
    if len(widths) != 1 or len(lengths) != 1:
        raise MergeError("the fingers of row %d differ in size" % row)
    (gate,), (body,), (model,) = gates, bodies, models
    drain, source = sorted(next(iter(ends)), key=lambda net: net == body)
    area, perimeter = defaultdict(float), defaultdict(float)
    for finger in fingers:
        for net, side in ((finger[0], "d"), (finger[2], "s")):
            area[net] += number(finger[5].get("a" + side, "0"))
            perimeter[net] += number(finger[5].get("p" + side, "0"))
    count = len(fingers)
    return ("XMP%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu"
            % (row, drain, gate, source, body, model, count * widths.pop() * 1e6, lengths.pop() * 1e6, count,
               area[drain] * 1e12, area[source] * 1e12, perimeter[drain] * 1e6, perimeter[source] * 1e6))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", help="Magic's hierarchical ext2spice netlist")
    parser.add_argument("ext", help="Magic's .ext file of the top cell")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="the schematic's ports, in order")
    args = parser.parse_args(argv)
    try:
        with open(args.spice) as spice, open(args.ext) as ext:
            text = merge(spice.read(), ext.read(), args.top, args.ports.split())
    except (OSError, MergeError) as error:
        print("merge: %s" % error, file=sys.stderr)
        return 1
    with open(args.output, "w") as output:
        output.write(text)
    print("merge: wrote %s (%d devices)" % (args.output, sum(line.startswith("X") for line in text.splitlines())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
