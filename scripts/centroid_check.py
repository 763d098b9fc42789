# ---------------------------------------------------------------------------
# centroid_check.py : common centroid of the sense amplifier's matched groups
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

CELL      = "kamram_senseamp"
DEFAULT   = "build/gds/kamram_slice.gds"
TOLERANCE = 0.005

# sky130 GDS layers, as the kit's KLayout LVS deck reads them
LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
}
LABELS = {
    "poly": (66, 5),
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}
CONNECTIONS = [
    ("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"),
]


class Undecided(Exception):
    pass


# ----------------------------------------------------------------- reading
def read_cell(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Undecided(f"cannot read {path}: {error}")
    cell = layout.cell(CELL)
    if cell is None:
        raise Undecided(f"{path} holds no cell {CELL}")
    return layout, cell


def flat_region(layout, cell, gds_layer, kind=db.Region):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return kind()
    return kind(db.RecursiveShapeIterator(layout, cell, index))


def interior_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    piece = next(iter(db.Region(polygon).decompose_trapezoids_to_region().each()))
    return piece.bbox().center()


# ----------------------------------------------------------------- nets
def extract(layout, cell):
    l2n = db.LayoutToNetlist(CELL, layout.dbu)
    regions = {name: flat_region(layout, cell, gds) for name, gds in LAYERS.items()}
    regions["sd"] = regions["diff"] - regions["poly"]
    for name, region in regions.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in CONNECTIONS:
        l2n.connect(regions[lower], regions[upper])
    for name, gds in LABELS.items():
        texts = flat_region(layout, cell, gds, db.Texts)
        l2n.register(texts, name + "_label")
        l2n.connect(regions[name], texts)
    l2n.extract_netlist()
    return l2n, regions


def probe(l2n, region, point):
    net = l2n.probe_net(region, point)
    if net is None:
        raise Undecided(f"no net under {point} on {l2n.layer_name(region)}")
    return net


# ----------------------------------------------------------------- fingers
# A finger is one channel (poly over diffusion) with its gate net, the nets
# of the two diffusions it touches, its row and the subcell it sits in.
def fingers(layout, cell):
    l2n, regions = extract(layout, cell)
    names = {}
    poly = layout.find_layer(*LAYERS["poly"])
    instances = [(inst.bbox(poly), inst) for inst in cell.each_inst()] if poly is not None else []
    channels = (regions["poly"] & regions["diff"]).merged()
    result = []
    for channel in channels.each():
        point = interior_point(channel)
        gate = probe(l2n, regions["poly"], point)
        sides = regions["sd"].interacting(db.Region(channel))
        if sides.count() != 2:
            raise Undecided(f"channel at {point.to_dtype(layout.dbu)} touches {sides.count()} diffusions")
        terminals = [probe(l2n, regions["sd"], interior_point(side)) for side in sides.each()]
        for net in [gate] + terminals:
            names[net.cluster_id] = net.name or net.expanded_name()
        owners = [inst for box, inst in instances if box.contains(point)]
        box = channel.bbox().to_dtype(layout.dbu)
        result.append({
            "x":     box.center().x,
            "y":     box.center().y,
            "area":  channel.area() * layout.dbu ** 2,
            "span":  (box.bottom, box.top),
            "gate":  gate.cluster_id,
            "sd":    sorted(net.cluster_id for net in terminals),
            "owner": owners[0] if len(owners) == 1 else None,
        })

    # rows, as runs of channels that overlap in height
    rows = []
    for finger in sorted(result, key=lambda f: f["span"][0]):
        if rows and finger["span"][0] < rows[-1]["top"]:
            rows[-1]["top"] = max(rows[-1]["top"], finger["span"][1])
        else:
            rows.append({"top": finger["span"][1], "fingers": []})
        rows[-1]["fingers"].append(finger)
    for number, row in enumerate(rows):
        row["fingers"].sort(key=lambda f: f["x"])
        for finger in row["fingers"]:
            finger["row"] = number
    return result, [row["fingers"] for row in rows], names


def is_dummy(finger):
    return finger["sd"] == [finger["gate"], finger["gate"]]


def net_named(names, label):
    found = [net for net, name in names.items() if name == label]
    if len(found) != 1:
        raise Undecided(f"{len(found)} gate or diffusion nets labelled {label}")
    return found[0]


def only(nets, what):
    nets = set(nets)
    if len(nets) != 1:
        raise Undecided(f"{len(nets)} candidates for {what}")
    return nets.pop()


# ----------------------------------------------------------------- groups
# The pair is found by its gate labels. The mirror has no labelled net: its
# B side is the diode on the pair's B drain (MIR) and its A side the fingers
# gated by MIR on the pair's A drain (OUTN). The output stage is gated by
# OUTN and its replica by MIR off both of those nets.
def groups(all_fingers, names):
    dl = net_named(names, "DL")
    dlb = net_named(names, "DLB")
    pair_a = [f for f in all_fingers if f["gate"] == dl]
    pair_b = [f for f in all_fingers if f["gate"] == dlb]
    if not pair_a or not pair_b:
        raise Undecided("no input pair: a side has no finger gated by DL or DLB")

    common = set.intersection(*(set(f["sd"]) for f in pair_a + pair_b))
    tail = only(common, "the pair's common source (TAIL)")
    outn = only((n for f in pair_a for n in f["sd"] if n != tail), "the pair's A drain (OUTN)")
    mir = only((n for f in pair_b for n in f["sd"] if n != tail), "the pair's B drain (MIR)")
    names.update({tail: "TAIL", outn: "OUTN", mir: "MIR"})

    gated = [f for f in all_fingers if f["gate"] == mir]
    mirror_a = [f for f in gated if outn in f["sd"]]
    mirror_b = [f for f in gated if mir in f["sd"]]
    if not mirror_a or not mirror_b:
        raise Undecided("no mirror: no finger gated by MIR on OUTN, or no diode on MIR")
    if set(map(id, mirror_a)) & set(map(id, mirror_b)):
        raise Undecided("a mirror finger sits on both OUTN and MIR")
    output_a = [f for f in all_fingers if f["gate"] == outn]
    output_b = [f for f in gated if outn not in f["sd"] and mir not in f["sd"]]
    if not output_a or not output_b:
        raise Undecided("no output stage: no finger gated by OUTN, or no replica gated by MIR")
    return [
        ("pair",   "gate DL",    pair_a,   "gate DLB",   pair_b),
        ("mirror", "drain OUTN", mirror_a, "diode MIR",  mirror_b),
        ("output", "gate OUTN",  output_a, "gate MIR",   output_b),
    ]


# ----------------------------------------------------------------- properties
def centroid(members):
    area = sum(f["area"] for f in members)
    return (sum(f["x"] * f["area"] for f in members) / area,
            sum(f["y"] * f["area"] for f in members) / area)


def check_centroid(a_name, a, b_name, b):
    ax, ay = centroid(a)
    bx, by = centroid(b)
    dx, dy = round(bx - ax, 3) + 0.0, round(by - ay, 3) + 0.0
    passed = abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE
    text = (f"A {a_name} {len(a)} at ({ax:.3f}, {ay:.3f}) um, "
            f"B {b_name} {len(b)} at ({bx:.3f}, {by:.3f}) um, "
            f"apart ({dx:+.3f}, {dy:+.3f}) um")
    return passed, text


def check_orientation(members):
    if any(f["owner"] is None for f in members):
        return False, "a finger lies outside exactly one finger subcell"
    kinds = set()
    for f in members:
        trans = f["owner"].dcplx_trans
        kinds.add((f["owner"].cell.name, trans.angle, trans.is_mirror(), trans.mag))
    text = "; ".join(f"{cellname} r{angle:g}{' mirrored' if mirror else ''}{'' if mag == 1 else f' x{mag:g}'}"
                     for cellname, angle, mirror, mag in sorted(kinds))
    return len(kinds) == 1, f"{len(members)} fingers, {text}"


def check_dummies(members, rows, names):
    passed = True
    reports = []
    for number in sorted({f["row"] for f in members}):
        row = rows[number]
        inside = [index for index, f in enumerate(row) if any(f is m for m in members)]
        ends = []
        for index in (inside[0] - 1, inside[-1] + 1):
            if 0 <= index < len(row) and is_dummy(row[index]):
                ends.append(f"dummy on {names[row[index]['gate']]}")
            else:
                ends.append("no dummy")
                passed = False
        y = sum(f["y"] for f in row) / len(row)
        reports.append(f"row at y {y:.3f} um: {ends[0]} left, {ends[1]} right")
    return passed, "; ".join(reports)


# ----------------------------------------------------------------- main
def main(path):
    try:
        layout, cell = read_cell(path)
        all_fingers, rows, names = fingers(layout, cell)
        matched = groups(all_fingers, names)
    except Undecided as error:
        print(f"centroid_check: cannot decide: {error}")
        return 1

    failed = []
    for group, a_name, a, b_name, b in matched:
        results = [
            ("centroid",    check_centroid(a_name, a, b_name, b)),
            ("orientation", check_orientation(a + b)),
            ("dummies",     check_dummies(a + b, rows, names)),
        ]
        for prop, (passed, text) in results:
            print(f"{group:<8} {prop:<12} {'pass' if passed else 'FAIL'}  {text}")
            if not passed:
                failed.append(f"{group} {prop}")

    if failed:
        print(f"centroid_check: failed: {', '.join(failed)}")
        return 1
    print("centroid_check: pass")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: centroid_check.py [LAYOUT.gds]")
    sys.exit(main(sys.argv[1] if len(sys.argv) == 2 else DEFAULT))
