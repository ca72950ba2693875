import sys

RING_NODES = ["n1", "n2", "n3", "n4", "n5", "buf"]
# groups that older rings lack: the ring and buffer supplies, and the node of the stopped load
OPTIONAL_NODES = [["vp", "vpb"], ["nl"]]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


class NetlistError(ValueError):
    pass


def value(text):
    suffix = text[-1].lower()
    try:
        return float(text[:-1]) * SCALE[suffix] if suffix in SCALE else float(text)
    except ValueError:
        raise NetlistError(f"can't read the capacitance {text!r}") from None


def read_capacitors(path):
    """Every two-terminal capacitor of the bosc_core subcircuit as (net, net, farads)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    if not any(line.lower().startswith(".subckt bosc_core ") for line in lines):
        raise NetlistError(f"{path}: no bosc_core subcircuit")
    capacitors = []
    for number, line in enumerate(lines, 1):
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"{path}:{number}: can't read {line!r}")
        farads = value(fields[3])
        if farads < 0:
            raise NetlistError(f"{path}:{number}: negative capacitance")
        capacitors.append((fields[1], fields[2], farads))
    if not capacitors:
        raise NetlistError(f"{path}: no capacitors, so the netlist was not extracted with parasitics")
    return capacitors


def channel(net):
    if net.startswith(("xva_", "xsa_")) or net.endswith("_a"):
        return "a"
    if net.startswith(("xvb_", "xsb_")) or net.endswith("_b"):
        return "b"
    return None


def ring_table(capacitors, nodes=RING_NODES):
    """(node, total wiring capacitance, capacitance to nets of the other channel) for both rings."""
    total, crossing = {}, {}
    for first, second, farads in capacitors:
        for net, other in ((first, second), (second, first)):
            total[net] = total.get(net, 0.0) + farads
            if channel(net) and channel(other) and channel(net) != channel(other):
                crossing[net] = crossing.get(net, 0.0) + farads
    rows = []
    for side in "ab":
        for node in nodes:
            net = f"xv{side}_{node}"
            if net not in total:
                raise NetlistError(f"ring node {net} has no capacitance in the netlist")
            rows.append((net, total[net], crossing.get(net, 0.0)))
    return rows


def worst(rows):
    return max(rows, key=lambda row: row[2])


def present(capacitors, group):
    """group when the netlist has any of its nodes, and then all of them must be there."""
    nets = {net for first, second, _ in capacitors for net in (first, second)}
    if any(f"xv{side}_{node}" in nets for side in "ab" for node in group):
        return group
    return []


def main(path):
    try:
        capacitors = read_capacitors(path)
        groups = [present(capacitors, group) for group in OPTIONAL_NODES]
        rows = ring_table(capacitors, RING_NODES + [node for group in groups for node in group])
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for group, found in zip(OPTIONAL_NODES, groups):
        if not found:
            print(f"coupling: no {' or '.join(group)} in {path}")
    print(f"{'node':10s} {'wiring_ff':>10s} {'other_channel_ff':>17s}")
    for net, farads, crossing in rows:
        print(f"{net:10s} {farads * 1e15:10.3f} {crossing * 1e15:17.4f}")
    net, farads, crossing = worst(rows)
    print(f"worst_ab_ff = {crossing * 1e15:.4f}  ({net})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/bosc_core.spice"))
