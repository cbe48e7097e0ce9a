# Guard rings, end dummies and common centroids of a layout against its generator's description

import json
import math
import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError:
    import pya as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)


class Unusable(Exception):
    pass


# Description

def require(record, key, kind, where):
    if not isinstance(record, dict) or key not in record:
        raise Unusable(f"description: {where} has no '{key}'")
    value = record[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise Unusable(f"description: '{key}' of {where} is not a number")
    elif not isinstance(value, kind):
        raise Unusable(f"description: '{key}' of {where} is not a {kind.__name__}")
    return value


def read_description(path):
    if not os.path.isfile(path):
        raise Unusable(f"description {path} does not exist")
    try:
        with open(path) as channel:
            text = json.load(channel)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise Unusable(f"description {path} is not readable JSON: {error}")
    if not isinstance(text, dict):
        raise Unusable(f"description {path} is not a JSON object")

    tolerance = require(text, "centroid_tolerance_um", float, "the description")
    if tolerance < 0:
        raise Unusable("description: centroid_tolerance_um is negative")

    rows = []
    dummy_of = {}
    row_names = set()
    for number, row in enumerate(require(text, "rows", list, "the description"), 1):
        name = require(row, "name", str, f"row {number}")
        if name in row_names:
            raise Unusable(f"description: row {name} appears twice")
        row_names.add(name)
        segments = require(row, "segments", list, f"row {name}")
        if not segments:
            raise Unusable(f"description: row {name} has no segments")
        parsed = []
        for index, segment in enumerate(segments, 1):
            where = f"segment {index} of row {name}"
            device = require(segment, "device", str, where)
            dummy = require(segment, "dummy", bool, where)
            box = require(segment, "box", list, where)
            if len(box) != 4 or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in box):
                raise Unusable(f"description: box of {where} is not four numbers")
            if box[0] >= box[2] or box[1] >= box[3]:
                raise Unusable(f"description: box of {where} is empty")
            if dummy_of.setdefault(device, dummy) != dummy:
                raise Unusable(f"description: {device} is a dummy in one segment and a device in another")
            parsed.append({"device": device, "dummy": dummy, "box": box, "index": index})
        rows.append({"name": name, "segments": parsed})
    if not rows:
        raise Unusable("description: no rows")

    pairs = []
    for number, pair in enumerate(require(text, "pairs", list, "the description"), 1):
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(d, str) for d in pair):
            raise Unusable(f"description: pair {number} is not two device names")
        for device in pair:
            if device not in dummy_of:
                raise Unusable(f"description: pair {number} names {device}, which no row holds")
        if pair[0] == pair[1]:
            raise Unusable(f"description: pair {number} names {pair[0]} twice")
        pairs.append(pair)
    if not pairs:
        raise Unusable("description: 'pairs' is empty, so no centroid would be checked")

    rings = []
    for number, ring in enumerate(require(text, "rings", list, "the description"), 1):
        tap = require(ring, "tap", str, f"ring {number}")
        if tap not in ("ptap", "ntap"):
            raise Unusable(f"description: ring {number} has tap '{tap}', not ptap or ntap")
        devices = require(ring, "devices", list, f"ring {number}")
        if not devices:
            raise Unusable(f"description: ring {number} lists no devices")
        for device in devices:
            if not isinstance(device, str):
                raise Unusable(f"description: ring {number} has a device name that is not a string")
            if device not in dummy_of:
                raise Unusable(f"description: ring {number} names {device}, which no row holds")
        rings.append({"tap": tap, "devices": devices})
    if not rings:
        raise Unusable("description: 'rings' is empty, so no guard ring would be checked")

    # Every row device, dummies included, must sit in some ring
    ringed = {device for ring in rings for device in ring["devices"]}
    for row in rows:
        for segment in row["segments"]:
            if segment["device"] not in ringed:
                raise Unusable(f"description: {segment['device']} of row {row['name']} is in no ring's device list")

    cell = text.get("cell")
    if cell is not None and not isinstance(cell, str):
        raise Unusable("description: 'cell' is not a string")
    return {"cell": cell, "tolerance": float(tolerance), "rows": rows, "pairs": pairs, "rings": rings}


# Geometry

def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Unusable(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unusable(f"GDS {path} is not readable: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise Unusable(f"GDS {path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unusable(f"GDS {path} has {len(tops)} top cells and the description names none")
        top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    return layout, top.name, {name: region(layer) for name, layer in
                              (("diff", DIFF), ("tap", TAP), ("poly", POLY),
                               ("nwell", NWELL), ("nsdm", NSDM), ("psdm", PSDM))}


def ring_area(points):
    area = 0.0
    sx = sy = 0.0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        area += cross
        sx += (a.x + b.x) * cross
        sy += (a.y + b.y) * cross
    return area / 2.0, sx / 6.0, sy / 6.0


# Area and first moments of a polygon with holes, in dbu
def moments(polygon):
    area, mx, my = ring_area(list(polygon.each_point_hull()))
    sign = 1.0 if area >= 0 else -1.0
    area, mx, my = abs(area), sign * mx, sign * my
    for hole in range(polygon.holes()):
        a, x, y = ring_area(list(polygon.each_point_hole(hole)))
        s = 1.0 if a >= 0 else -1.0
        area -= abs(a)
        mx -= s * x
        my -= s * y
    return area, mx, my


def hole_regions(region):
    holes = []
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            holes.append((polygon, db.Region(db.Polygon(list(polygon.each_point_hole(hole))))))
    return holes


def check(gds_path, description_path):
    description = read_description(description_path)
    layout, cell, layers = read_layout(gds_path, description["cell"])
    dbu = layout.dbu
    findings = []

    def finding(kind, text):
        findings.append(f"{cell}: {kind}: {text}")

    def um(value):
        return f"{value * dbu:.3f}"

    gates = (layers["poly"] & layers["diff"]).merged()
    if gates.is_empty():
        raise Unusable(f"GDS {gds_path} has no gates (poly over diff) in {cell}")

    # Segment boxes in dbu
    for row in description["rows"]:
        for segment in row["segments"]:
            segment["dbox"] = db.Box(*(int(round(v / dbu)) for v in segment["box"]))
            segment["gates"] = []
        row["extent"] = db.Box()
        for segment in row["segments"]:
            row["extent"] += segment["dbox"]

    # Gates to segments; the others are collected per row and reported once
    stray = {}
    beyond = {}
    lost = []
    for gate in gates.each():
        centre = gate.bbox().center()
        owner = None
        for row in description["rows"]:
            for segment in row["segments"]:
                if segment["dbox"].contains(centre):
                    owner = segment
                    break
            if owner:
                break
        if owner:
            owner["gates"].append(gate)
            continue
        placed = False
        for row in description["rows"]:
            extent = row["extent"]
            if extent.contains(centre):
                stray.setdefault(row["name"], []).append(centre)
                placed = True
            elif extent.bottom <= centre.y <= extent.top:
                end = 0 if centre.x < extent.left else -1
                beyond.setdefault((row["name"], end), []).append(centre)
                placed = True
        if not placed:
            lost.append(centre)

    def spread(centres):
        low = min(c.x for c in centres)
        high = max(c.x for c in centres)
        count = f"{len(centres)} gate{'s' if len(centres) > 1 else ''}"
        return count, (f"x = {um(low)} um" if low == high else f"x = {um(low)} to {um(high)} um")

    for row in description["rows"]:
        for end in (0, -1):
            if (row["name"], end) in beyond:
                segment = row["segments"][end]
                what = "end dummy" if segment["dummy"] else "end segment"
                count, where = spread(beyond[(row["name"], end)])
                finding("dummy", f"row {row['name']} has {count} beyond its {what} {segment['device']}, at {where}")
        if row["name"] in stray:
            count, where = spread(stray[row["name"]])
            finding("stray gate", f"row {row['name']} has {count} outside every segment, at {where}")
    if lost:
        span = db.Box()
        for centre in lost:
            span += centre
        finding("stray gate", f"{len(lost)} gate{'s' if len(lost) > 1 else ''} in no row, "
                f"within ({um(span.left)}, {um(span.bottom)}) to ({um(span.right)}, {um(span.top)})")

    # Row ends and empty segments
    for row in description["rows"]:
        first, last = row["segments"][0], row["segments"][-1]
        if not first["dummy"]:
            finding("dummy", f"row {row['name']} starts with {first['device']}, not a dummy")
        if not last["dummy"]:
            finding("dummy", f"row {row['name']} ends with {last['device']}, not a dummy")
        for segment in row["segments"]:
            if not segment["gates"]:
                kind = "dummy" if segment["dummy"] else "device"
                finding(kind, f"segment {segment['index']} of row {row['name']} ({segment['device']}) holds no gate")

    gates_of = {}
    for row in description["rows"]:
        for segment in row["segments"]:
            gates_of.setdefault(segment["device"], []).extend(segment["gates"])

    # Common centroids
    tolerance = description["tolerance"]
    for first, second in description["pairs"]:
        centres = []
        for device in (first, second):
            area = mx = my = 0.0
            for gate in gates_of[device]:
                a, x, y = moments(gate)
                area += a
                mx += x
                my += y
            centres.append((mx / area, my / area) if area > 0 else None)
        if None in centres:
            empty = " and ".join(d for d, c in zip((first, second), centres) if c is None)
            finding("centroid", f"{first} and {second} can't be compared, {empty} has no gate")
            continue
        distance = math.hypot(centres[0][0] - centres[1][0], centres[0][1] - centres[1][1]) * dbu
        if distance > tolerance + 1e-9:
            finding("centroid", f"{first} and {second} differ by {distance:.3f} um, more than {tolerance:.3f} um")

    # Tap kinds; only the first two make a guard ring
    tap, nwell = layers["tap"], layers["nwell"]
    p_tap, n_tap = tap & layers["psdm"], tap & layers["nsdm"]
    kinds = {
        "ptap": p_tap - nwell,
        "ntap": n_tap & nwell,
        "p+ tap in nwell": p_tap & nwell,
        "n+ tap outside nwell": n_tap - nwell,
        "tap without implant": tap - layers["psdm"] - layers["nsdm"],
    }
    any_tap_holes = hole_regions(tap)

    # Guard rings
    for ring in description["rings"]:
        kind = ring["tap"]
        devices = ring["devices"]
        wanted = {d: db.Region(gates_of[d]) for d in devices}
        if all(region.is_empty() for region in wanted.values()):
            finding("guard ring", f"{kind} ring devices {', '.join(devices)} have no gate to enclose")
            continue

        def enclosed(hole):
            return [d for d in devices if (wanted[d] - hole).is_empty()]

        best = []
        for _, hole in hole_regions(kinds[kind]):
            inside = enclosed(hole)
            if len(inside) > len(best):
                best = inside
        if len(best) == len(devices):
            continue
        outside = [d for d in devices if d not in best]
        loose = db.Region()
        for d in outside:
            loose += wanted[d]

        if best:
            subject = "they lie" if len(outside) > 1 else "it lies"
            reason = f"{subject} outside the closed {kind} ring around {', '.join(best)}"
        else:
            reason = None
            for polygon, hole in any_tap_holes:
                if (loose - hole).is_empty():
                    ring_region = db.Region(polygon)
                    found = [name for name, region in kinds.items() if not (region & ring_region).is_empty()]
                    others = [name for name in found if name != kind]
                    if kind in found:
                        reason = f"their closed tap ring is partly {' and '.join(others)}"
                    else:
                        reason = f"their closed tap ring is {' and '.join(others)}, not {kind}"
                    break
            if reason is None:
                span = loose.bbox()
                if any(span.inside(polygon.bbox()) for polygon in kinds[kind].merged().each()):
                    reason = f"the {kind} around them is open"
                else:
                    reason = f"no {kind} surrounds them"
        finding("guard ring", f"no closed {kind} ring around {', '.join(outside)} ({reason})")

    return findings


# Findings exit 1, input that can't be used exits 2 and a crash exits 3, so
# that a caller can tell a faulty layout from a check that did not run.
def main(gds_path, description_path):
    try:
        findings = check(gds_path, description_path)
    except Unusable as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("layout check: crashed", file=sys.stderr)
        return 3
    for line in findings:
        print(line)
    if findings:
        print(f"layout check: {len(findings)} finding{'' if len(findings) == 1 else 's'}")
        return 1
    print("layout check: clean")
    return 0


# Under klayout -r the arguments arrive as the globals gds and description
if "gds" in globals() and "description" in globals():
    code = main(gds, description)
elif len(sys.argv) == 3:
    code = main(sys.argv[1], sys.argv[2])
else:
    print("usage: check_layout.py GDS DESCRIPTION\n"
          "       klayout -b -r check_layout.py -rd gds=GDS -rd description=DESCRIPTION", file=sys.stderr)
    code = 2
sys.stdout.flush()
sys.exit(code)
