import os
import sys

import pya

GDS = os.environ.get("CORE_GDS", "build/gds/bosc_core.gds")
OUT = os.environ.get("CORE_WELLS", "build/gds/bosc_core_wells.spice")
CELL = "bosc_core_wells"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
LABELS = (10, 2)
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1"]

# a well on a supply only loads the ideal source of a bench
SUPPLIES = ("vddq", "vdd", "vss")


def fail(text):
    # klayout -r exits 0 on a SystemExit with a message, so the code is given explicitly
    print(f"wells: {text}", file=sys.stderr)
    sys.exit(1)


def wells(path):
    """(net, area in um2, perimeter in um) of every n-well region of the top cell."""
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} holds {len(tops)} top cells")
    top = tops[0]
    top.flatten(-1, True)

    # well, well tie and the metal stack up to the labels
    extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    shapes = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = extractor.make_text_layer(layout.layer(*LABELS), "labels")
    diffusion = shapes["activ"] - shapes["poly"]
    tie = diffusion & shapes["nwell"] - shapes["psd"]
    extractor.register(diffusion, "diffusion")
    extractor.register(tie, "tie")
    for region in (*shapes.values(), diffusion, tie):
        extractor.connect(region)
    extractor.connect(shapes["nwell"], tie)
    for lower in (tie, diffusion, shapes["poly"], shapes["m1"]):
        extractor.connect(shapes["cont"], lower)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(shapes[lower], shapes[upper])
    extractor.connect(shapes["m2"], labels)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    unit = layout.dbu
    found = []
    for net in circuit.each_net():
        for polygon in extractor.shapes_of_net(net, shapes["nwell"], True).merged().each():
            found.append((net.name, polygon.area() * unit ** 2, polygon.perimeter() * unit))
    if not found:
        fail(f"{path} has no n-well")
    return found


def subcircuit(found):
    """The kit's n-well to substrate junction for every well on a signal net, substrate at vss."""
    unnamed = [f"{area:.2f} um2" for net, area, _ in found if not net]
    if unnamed:
        fail("a well on a net without a label: " + ", ".join(unnamed))
    signal = sorted((net.lower(), area, perimeter) for net, area, perimeter in found if net.lower() not in SUPPLIES)
    if not signal:
        fail("no well on a signal net")
    ports = sorted({net for net, _, _ in signal})
    lines = [f"* n-well junctions of the drawn core, from {os.path.basename(GDS)}",
             f".subckt {CELL} {' '.join(ports)} vss"]
    for number, (net, area, perimeter) in enumerate(signal, 1):
        lines.append(f"xwell{number} {net} vss ddnwpsub ab={area:.4f}p pb={perimeter:.4f}u")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


text = subcircuit(wells(GDS))
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
with open(OUT, "w") as output:
    output.write(text)
print(text, end="")
