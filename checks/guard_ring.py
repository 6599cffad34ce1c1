# Guard-ring check

import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)

ARTICLE = {"p-tap": "a p-tap", "n-tap": "an n-tap"}

# GDSII files open with a HEADER record: length 6, type 0x00, data type 0x02
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def read_cell(path, name):
    if not os.path.exists(path):
        raise InputError(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    if start != GDS_HEADER:
        raise InputError(f"not a GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            found = ", ".join(sorted(tops)) or "none"
            raise InputError(f"{path} has {len(tops)} top cells ({found}); name the cell to check")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"no cell {name} in {path}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def holes(rings):
    # Merge with minimum coherence, so that two sides meeting only at a corner leave the ring open
    inside = db.Region()
    for polygon in rings.merged(True, 0).each():
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    inside.merge()
    return inside


def size(gate, diffusion, poly):
    # Take the width as half the gate edge shared with source and drain
    sides = db.Region(gate).edges() & (diffusion - poly).edges()
    width = sides.length() / 2
    if width == 0:
        width = gate.bbox().height()
    return width, gate.area() / width


def check(layout, cell):
    nwell = shapes(layout, cell, NWELL)
    diffusion = shapes(layout, cell, DIFF)
    tap = shapes(layout, cell, TAP)
    poly = shapes(layout, cell, POLY)
    nsdm = shapes(layout, cell, NSDM)
    psdm = shapes(layout, cell, PSDM)

    # Find the rings of each type and the areas they enclose
    enclosed = {
        "p-tap": holes((tap & psdm) - nwell),
        "n-tap": holes(tap & nsdm & nwell),
    }

    # Take one device a gate, typed by its well
    devices = []
    for gate in (poly & diffusion).merged().each():
        area = db.Region(gate)
        body = diffusion.interacting(area)
        width, length = size(gate, diffusion, poly)
        if area.inside(nwell).count():
            kind, ring, implant, well = "PMOS", "n-tap", psdm, "lies in an nwell"
        elif area.interacting(nwell).count():
            kind, ring, implant, well = "MOS", None, None, None
        else:
            kind, ring, implant, well = "NMOS", "p-tap", nsdm, "lies outside an nwell"

        # Require the implant of its well, then a closed ring of the right type
        if ring is None:
            reason = "its gate crosses an nwell edge"
        elif not area.inside(implant).count():
            reason = f"its gate {well} but has no {kind[0].lower()} implant"
        elif body.inside(enclosed[ring]).count() == body.count():
            reason = None
        else:
            other = "p-tap" if ring == "n-tap" else "n-tap"
            reason = f"no closed {ring} ring around its diffusion"
            if body.inside(enclosed[other]).count() == body.count():
                reason += f", only {ARTICLE[other]} ring"
        devices.append(dict(gate=gate, kind=kind, width=width, length=length, reason=reason))
    return devices


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: guard_ring.py GDS [CELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    name = arguments[1] if len(arguments) == 2 else None
    try:
        layout, cell = read_cell(path, name)
    except InputError as error:
        print(f"guard rings: {error}", file=sys.stderr)
        return 2
    print(f"guard rings: checking {cell.name} in {path}", flush=True)

    devices = check(layout, cell)
    if not devices:
        print(f"guard rings: {cell.name} has no MOS device, so there is nothing to check", file=sys.stderr)
        return 2

    # Print the unguarded devices from the bottom up, then the count
    scale = layout.dbu
    unguarded = [device for device in devices if device["reason"]]
    unguarded.sort(key=lambda device: (device["gate"].bbox().center().y, device["gate"].bbox().center().x))
    for device in unguarded:
        centre = device["gate"].bbox().center()
        print(f"unguarded {device['kind']} at ({centre.x * scale:.3f}, {centre.y * scale:.3f}) um, "
              f"W {device['width'] * scale:.3f} L {device['length'] * scale:.3f}: {device['reason']}")
    print(f"guard rings: {len(devices)} devices, {len(unguarded)} unguarded")
    return 1 if unguarded else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
