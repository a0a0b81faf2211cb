# Duiren guard-ring rule

import argparse
import os
import sys

import klayout.db as db

# Name the SKY130 layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
REQUIRED = ["diff", "poly", "tap", "licon", "li1"]
IMPLANTS = ["nsdm", "psdm"]

# Name the path from a tap to the labels
# The path stops at metal3, because via3 also lands on a MIM's top plate,
# which a flat view of the layers would join to the bottom plate on metal3.
CHAIN = ["tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
LABEL_LAYERS = {
    "li1": [(67, 5), (67, 16), (67, 20)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
    "met3": [(70, 5), (70, 16), (70, 20)],
}

# Name each ring type and the transistor it guards
RING_OF = {"NMOS": "P+", "PMOS": "N+"}
SIDES = ["bottom", "right", "top", "left"]


class RuleError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    elif len(tops) == 1:
        top = tops[0]
    else:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
    return layout, top


def flat_region(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def flat_texts(layout, top, spec):
    texts = db.Texts()
    for number, datatype in spec:
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts += db.Texts(top.begin_shapes_rec(index))
    return texts


def find_transistors(layers, dbu, problems):
    transistors = []
    gates = layers["diff"] & layers["poly"]
    for polygon in layers["diff"].interacting(gates).each():
        diffusion = db.Region(polygon)
        box = polygon.bbox()

        # Type the transistor by the implant over its gate
        # The diffusion's edge may lie under the implant of a tap beside it.
        gate = gates & diffusion
        n_implant = not (gate & layers["nsdm"]).is_empty()
        p_implant = not (gate & layers["psdm"]).is_empty()
        in_well = not diffusion.inside(layers["nwell"]).is_empty()
        touches_well = not (diffusion & layers["nwell"]).is_empty()
        if n_implant == p_implant:
            implants = "both nsdm and psdm" if n_implant else "neither nsdm nor psdm"
            problems.append(f"transistor at {where(box, dbu)} has {implants} over its gate, so its type is undecided")
            continue
        kind = "NMOS" if n_implant else "PMOS"
        if kind == "PMOS" and not in_well:
            problems.append(f"PMOS at {where(box, dbu)} lies outside every N-well")
        if kind == "NMOS" and touches_well:
            problems.append(f"NMOS at {where(box, dbu)} lies in an N-well")
        transistors.append({"kind": kind, "region": diffusion, "box": box})
    return transistors


def find_rings(layers):
    # Split the tap by its implant
    taps = {
        "P+": (layers["tap"] & layers["psdm"]).merged(),
        "N+": (layers["tap"] & layers["nsdm"]).merged(),
    }
    rings = []
    for kind, tap in taps.items():
        for polygon in tap.each():
            holes = db.Region()
            for h in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(h))))
            rings.append({"kind": kind, "polygon": polygon, "holes": holes,
                          "closed": polygon.holes() > 0, "guards": []})
    return rings


def find_labels(layers, texts, polygon):
    # Grow the net from the ring's tap along the chain until it stops growing
    net = {name: db.Region() for name in CHAIN}
    net["tap"] = db.Region(polygon)
    grown = True
    while grown:
        grown = False
        for i, name in enumerate(CHAIN):
            for j in (i - 1, i + 1):
                if j < 0 or j >= len(CHAIN) or net[CHAIN[j]].is_empty():
                    continue
                reached = layers[name].interacting(net[CHAIN[j]])
                if reached.count() > net[name].count():
                    net[name] = reached
                    grown = True

    # Collect the labels on the net's conductors
    labels = set()
    for name, found in texts.items():
        for text in found.interacting(net[name]).each():
            labels.add(text.string)
    return labels


def describe_opening(polygon, transistor, dbu):
    # Find the open space around the transistor that reaches the ring's bbox
    box = polygon.bbox()
    outside = (db.Region(box) - db.Region(polygon)).merged()
    around = outside.interacting(transistor["region"])
    strips = {
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + 1),
        "right": db.Box(box.right - 1, box.bottom, box.right, box.top),
        "top": db.Box(box.left, box.top - 1, box.right, box.top),
        "left": db.Box(box.left, box.bottom, box.left + 1, box.top),
    }
    parts = []
    for side in SIDES:
        for piece in (around & db.Region(strips[side])).merged().each():
            b = piece.bbox()
            if side in ("left", "right"):
                parts.append(f"its {side} side from y {um(b.bottom, dbu)} to {um(b.top, dbu)} um")
            else:
                parts.append(f"its {side} side from x {um(b.left, dbu)} to {um(b.right, dbu)} um")
    return parts


def place_transistor(transistor, rings, dbu):
    # Return the reasons for a failure, each without the transistor's place
    kind = transistor["kind"]
    wanted = RING_OF[kind]
    region = transistor["region"]
    box = transistor["box"]
    for ring in rings:
        if ring["kind"] == wanted and ring["closed"] and not region.inside(ring["holes"]).is_empty():
            ring["guards"].append(transistor)
            return []

    # Explain the failure
    reasons = []
    article = "an" if wanted == "N+" else "a"
    for ring in rings:
        if ring["kind"] != wanted and ring["closed"] and not region.inside(ring["holes"]).is_empty():
            reasons.append(f"{kind} in a closed {ring['kind']} ring at {where(ring['polygon'].bbox(), dbu)},"
                           f" where it needs {article} {wanted} ring")
    for ring in rings:
        if ring["kind"] != wanted or not box.inside(ring["polygon"].bbox()):
            continue
        ring_box = ring["polygon"].bbox()
        if not (region & db.Region(ring["polygon"])).is_empty():
            reasons.append(f"{kind} overlaps the {wanted} ring at {where(ring_box, dbu)}")
            continue
        parts = describe_opening(ring["polygon"], transistor, dbu)
        if parts:
            reasons.append(f"open {wanted} ring at {where(ring_box, dbu)}, open on {' and on '.join(parts)}")
    if not reasons:
        reasons.append(f"{kind} in no {wanted} ring")
    return reasons


def check(path, top_name, supplies):
    # Check one GDS
    # A transistor is a diffusion crossed by poly, typed by the implant over
    # its gate. A ring is a merged tap polygon with a hole, P+ under psdm
    # outside every N-well and N+ under nsdm inside one. Every NMOS must lie
    # inside a hole of a P+ ring and every PMOS inside a hole of an N+ ring.
    # Every ring must reach a label of its own supply, and no other supply's
    # label, through licon, li1, mcon, metal1, via, metal2, via2 and metal3.
    print(f"check_guard_ring: reading {path}")
    layout, top = read_layout(path, top_name)
    dbu = layout.dbu

    # Read every layer flat
    # The hierarchy is read into one plane, so a ring closed only together
    # with a placed cell's own ring (the band-pass band under the inductor)
    # counts as closed.
    layers = {name: flat_region(layout, top, *spec) for name, spec in LAYERS.items()}
    texts = {name: flat_texts(layout, top, spec) for name, spec in LABEL_LAYERS.items()}
    print(f"  top cell {top.name}, read flat: " +
          ", ".join(f"{name} {layers[name].count()}" for name in REQUIRED + IMPLANTS + ["nwell"]) + " polygons")
    missing = [f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in REQUIRED if layers[name].is_empty()]
    if all(layers[name].is_empty() for name in IMPLANTS):
        missing.append("both nsdm (93/44) and psdm (94/20)")
    if missing:
        raise RuleError(f"no shapes on {', '.join(missing)}")

    # Find the transistors and the rings
    problems = []
    transistors = find_transistors(layers, dbu, problems)
    if not transistors and not problems:
        raise RuleError("no transistor (diff crossed by poly) found")
    counts = {kind: sum(1 for t in transistors if t["kind"] == kind) for kind in RING_OF}
    print(f"  transistors: {counts['NMOS']} NMOS, {counts['PMOS']} PMOS")
    rings = find_rings(layers)

    # Place each transistor in a ring
    # The transistors that fail for the same reason are reported together.
    unguarded = {}
    for transistor in transistors:
        for reason in place_transistor(transistor, rings, dbu):
            unguarded.setdefault(reason, []).append(transistor)
    for reason, group in unguarded.items():
        kinds = {k: sum(1 for t in group if t["kind"] == k) for k in RING_OF}
        count = " and ".join(f"{kinds[k]} {k}" for k in RING_OF if kinds[k])
        first = min(group, key=lambda t: (t["box"].left, t["box"].bottom))
        problems.append(f"{reason} ({count}, the first at {where(first['box'], dbu)})")

    # Check each closed ring's well and supply
    for ring in rings:
        if not ring["closed"]:
            continue
        kind = ring["kind"]
        polygon = ring["polygon"]
        place = where(polygon.bbox(), dbu)
        region = db.Region(polygon)
        if kind == "N+" and region.inside(layers["nwell"]).is_empty():
            problems.append(f"N+ ring at {place} lies outside every N-well")
        if kind == "P+" and not (region & layers["nwell"]).is_empty():
            problems.append(f"P+ ring at {place} lies in an N-well")
        labels = find_labels(layers, texts, polygon)
        supply = supplies[kind]
        others = sorted(labels & set(supplies.values()) - {supply})
        tie = f"tied to {supply}" if supply in labels else f"not tied to {supply}"
        guarded = {k: sum(1 for t in ring["guards"] if t["kind"] == k) for k in RING_OF}
        print(f"  closed {kind} ring at {place}, {polygon.holes()} hole{'' if polygon.holes() == 1 else 's'}, {tie}"
              f" (labels on its net: {', '.join(sorted(labels)) or 'none'}),"
              f" guards {guarded['NMOS']} NMOS and {guarded['PMOS']} PMOS")
        if supply not in labels:
            problems.append(f"{kind} ring at {place} is not tied to {supply}:"
                            f" its net carries {', '.join(sorted(labels)) or 'no label'}")
        elif others:
            problems.append(f"{kind} ring at {place} is tied to {supply} and to {', '.join(others)}")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Check that every transistor lies in a closed, tied guard ring.")
    parser.add_argument("gds", nargs="+", help="GDS file to check")
    parser.add_argument("--top", default="", help="top cell, where a file has more than one")
    parser.add_argument("--ground", default="vss", help="label of the P+ rings' supply")
    parser.add_argument("--power", default="vdd", help="label of the N+ rings' supply")
    arguments = parser.parse_args()
    supplies = {"P+": arguments.ground, "N+": arguments.power}

    # Check each file
    failed = 0
    for path in arguments.gds:
        try:
            problems = check(path, arguments.top, supplies)
        except RuleError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"  FAIL {problem}")
        print(f"check_guard_ring: {path} {'fails' if problems else 'passes'}")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
