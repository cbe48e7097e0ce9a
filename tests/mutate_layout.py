# Faulty copies of a built layout and its description for the layout check tests

import json
import os
import sys

import klayout.db as db

USAGE = """usage: mutate_layout.py MODE GDS DESCRIPTION OUT_DIR [ARGUMENT ...]

  open-ring TAP              cut a piece out of the left side of the TAP ring
  drop-ring TAP              delete the tap of the TAP ring
  swap-implant TAP           swap the implant over the TAP ring
  drop-gates DEVICE          delete the gate poly of every segment of DEVICE
  shift DEVICE SEGMENT DX    move poly and diff of one segment of DEVICE by DX um in x
  drop-layer LAYER DATATYPE  delete every shape on one layer
  reverse-pairs              list every pair the other way round
  add-pair FIRST SECOND      list one more pair
  drop-key KEY               leave KEY out of the description
  empty-key KEY              make the list KEY of the description empty
  keep-first KEY COUNT       keep only the first COUNT entries of the list KEY
  drop-ring-device DEVICE    take DEVICE out of the device list of every ring

The changed files are written to OUT_DIR under their own names, a GDS flattened."""

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)


class Flat:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.top.flatten(-1, True)
        self.dbu = self.layout.dbu

    def index(self, layer):
        return self.layout.layer(*layer)

    def region(self, layer):
        return db.Region(self.top.shapes(self.index(layer)))

    def replace(self, layer, region):
        shapes = self.top.shapes(self.index(layer))
        shapes.clear()
        shapes.insert(region)

    def dbox(self, box):
        return db.Box(*(int(round(v / self.dbu)) for v in box))

    def ring(self, tap):
        taps = self.region(TAP)
        if tap == "ptap":
            kind = (taps & self.region(PSDM)) - self.region(NWELL)
        else:
            kind = taps & self.region(NSDM) & self.region(NWELL)
        rings = [p for p in kind.merged().each() if p.holes() > 0]
        if len(rings) != 1:
            raise SystemExit(f"mutate_layout: expected one {tap} ring, found {len(rings)}")
        return rings[0]


def segments(description, device, gds):
    boxes = [gds.dbox(s["box"]) for row in description["rows"] for s in row["segments"] if s["device"] == device]
    if not boxes:
        raise SystemExit(f"mutate_layout: no segment of {device}")
    return boxes


def main(argv):
    if len(argv) < 5:
        raise SystemExit(USAGE)
    mode, gds_path, description_path, out = argv[1:5]
    arguments = argv[5:]
    with open(description_path) as channel:
        description = json.load(channel)
    gds = None

    if mode == "open-ring":
        gds = Flat(gds_path)
        ring = gds.ring(arguments[0])
        outer = ring.bbox()
        inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
        middle = (inner.bottom + inner.top) // 2
        half = int(round(0.5 / gds.dbu))
        gap = db.Region(db.Box(outer.left, middle - half, inner.left, middle + half))
        gds.replace(TAP, gds.region(TAP) - gap)

    elif mode == "drop-ring":
        gds = Flat(gds_path)
        gds.replace(TAP, gds.region(TAP) - db.Region(gds.ring(arguments[0])))

    elif mode == "swap-implant":
        gds = Flat(gds_path)
        ring = db.Region(gds.ring(arguments[0]))
        implants = (NSDM, PSDM) if arguments[0] == "ntap" else (PSDM, NSDM)
        old, new = implants
        gds.replace(old, gds.region(old) - ring.sized(int(round(0.2 / gds.dbu))))
        gds.replace(new, gds.region(new) + ring.sized(int(round(0.125 / gds.dbu))))

    elif mode == "drop-gates":
        gds = Flat(gds_path)
        poly = gds.region(POLY)
        for box in segments(description, arguments[0], gds):
            poly -= db.Region(box)
        gds.replace(POLY, poly)

    elif mode == "shift":
        gds = Flat(gds_path)
        device, number, dx = arguments[0], int(arguments[1]), float(arguments[2])
        box = db.Region(segments(description, device, gds)[number - 1])
        step = int(round(dx / gds.dbu))
        diff = gds.region(DIFF).merged()
        poly = gds.region(POLY).merged()
        moving_diff = diff.interacting(box)
        moving_poly = poly.interacting(moving_diff & poly)
        gds.replace(DIFF, (diff - moving_diff) + moving_diff.moved(step, 0))
        gds.replace(POLY, (poly - moving_poly) + moving_poly.moved(step, 0))

    elif mode == "drop-layer":
        gds = Flat(gds_path)
        gds.replace((int(arguments[0]), int(arguments[1])), db.Region())

    elif mode == "reverse-pairs":
        description["pairs"] = [list(reversed(pair)) for pair in description["pairs"]]

    elif mode == "add-pair":
        description["pairs"].append(arguments[:2])

    elif mode == "drop-key":
        del description[arguments[0]]

    elif mode == "empty-key":
        description[arguments[0]] = []

    elif mode == "keep-first":
        description[arguments[0]] = description[arguments[0]][:int(arguments[1])]

    elif mode == "drop-ring-device":
        device = arguments[0]
        holders = [ring for ring in description["rings"] if device in ring["devices"]]
        if not holders:
            raise SystemExit(f"mutate_layout: no ring lists {device}")
        for ring in holders:
            ring["devices"].remove(device)

    else:
        raise SystemExit(f"mutate_layout: unknown mode {mode}")

    os.makedirs(out, exist_ok=True)
    if gds is not None:
        gds.layout.write(os.path.join(out, os.path.basename(gds_path)))
    with open(os.path.join(out, os.path.basename(description_path)), "w") as channel:
        json.dump(description, channel, indent=1)


if __name__ == "__main__":
    main(sys.argv)
