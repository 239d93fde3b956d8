# ---------------------------------------------------------------------------
# layout.py      stick diagram to GDS and LEF with klayout.db
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import sys
import tempfile

from scstick import spec, stick as stick_reader, table

try:
    import klayout.db as db
except ImportError:
    db = None


class LayoutError(Exception):
    pass


LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "TEXT":        (63, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}

RAILS  = ("VDD", "VSS")

# Via1, Metal2 and poly strap sizes of the kit (V1.a, V1.c, V1.c1, M2.a, M2.c1, Gat.a)
VIA          = 0.19
VIA_M1_SIDE  = 0.01
VIA_M1_END   = 0.05
VIA_M2_END   = 0.05
M2_WIDTH     = 0.20
M2_SPACE     = 0.21
POLY_STRAP   = 0.13
OUTPUT = ("Q", "QB", "Y")


def _round(value):
    return round(value, 4)


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

class Drawing:
    """Rectangles per layer, and Metal1 per net, in um."""

    def __init__(self, name, width, template):
        self.name     = name
        self.width    = width
        self.t        = template
        self.shapes   = {layer: [] for layer in LAYERS}
        self.metal    = {}          # net -> [(box, token)]
        self.labels   = []          # (text, x, y)
        self.notes    = []          # internal net labels on TEXT
        self.metal2   = {}          # net -> [(box, token)]
        self.poly     = {}
        self.contacts = []          # (gate contact, x, y)

    def gate(self, net, x0, y0, x1, y1, token=None):
        box = tuple(_round(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.shapes["GatPoly"].append(box)
        self.poly.setdefault(net, []).append((box, token))

    def m2(self, net, x0, y0, x1, y1, token=None):
        box = tuple(_round(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.shapes["Metal2"].append(box)
        self.metal2.setdefault(net, []).append((box, token))

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].append(tuple(_round(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def m1(self, net, x0, y0, x1, y1, token=None):
        box = tuple(_round(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.shapes["Metal1"].append(box)
        self.metal.setdefault(net, []).append((box, token))


def column_x(template, column):
    return template["column_offset"] + column * template["site_width"]


def track_y(template, track):
    if isinstance(track, str):
        return template["m2_first"] + int(track[1:]) * template["m2_pitch"]
    return template["track_first"] + track * template["track_pitch"]


def _contact_stack(template, bottom, top):
    """Centres of the contacts that fit a diffusion from bottom to top."""
    size, space, enclosure = template["cont_size"], template["cont_space"], template["cont_activ_encl"]
    room = top - bottom - 2 * enclosure
    count = max(1, int(math.floor((room - size) / (size + space) + 1e-6)) + 1)
    span = count * size + (count - 1) * space
    first = (bottom + top) / 2 - span / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]


def _diffusion_extent(template, row, width):
    if row == "nmos":
        return template["nmos_bottom"], template["nmos_bottom"] + width
    return template["pmos_top"] - width, template["pmos_top"]


def _column_width(sites, column):
    site = sites[column]
    if site.kind == "g":
        return site.device.w
    widths = [sites[k].device.w for k in (column - 1, column + 1)
              if 0 <= k < len(sites) and sites[k].kind == "g"]
    if not widths:
        return None
    return max(widths)


# ---------------------------------------------------------------------------
# Drawing the cell
# ---------------------------------------------------------------------------

def draw(stick):
    t = spec.template(stick.root)
    pitch  = t["site_width"]
    width  = stick.sites * pitch
    height = t["cell_height"]
    half   = pitch / 2
    cont   = t["cont_size"]
    drawing = Drawing(stick.cell.name, width, t)

    # outline, rails, taps, well and implant
    drawing.box("prBoundary", 0, 0, width, height)
    for net, y in (("VSS", 0.0), ("VDD", height)):
        drawing.m1(net, 0, y - t["rail_width"] / 2, width, y + t["rail_width"] / 2)
        drawing.box("Activ", 0, y - t["tap_width"] / 2, width, y + t["tap_width"] / 2)
        for column in range(stick.sites):
            x = column_x(t, column)
            drawing.box("Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
    drawing.box("pSD", -t["psd_overhang"], -t["tap_psd_width"] / 2, width + t["psd_overhang"], t["tap_psd_width"] / 2)
    drawing.box("pSD", -t["psd_overhang"], t["psd_bottom"], width + t["psd_overhang"], t["psd_top"])
    drawing.box("NWell", -t["nwell_overhang"], t["nwell_bottom"], width + t["nwell_overhang"], height + t["nwell_over_top"])

    # diffusions and contacts
    stacks = {}
    for row, sites in stick.rows.items():
        for column, site in enumerate(sites):
            if site.kind == ".":
                continue
            x = column_x(t, column)
            w = _column_width(sites, column)
            if w is None:
                raise LayoutError(f"{stick.path}:{site.token.line}:{site.token.column}: "
                                  f"contact {site.net} at column {column} touches no gate")

            # A contact beside narrow gates only is widened to hold Cnt.c,
            # and steps down to them below.
            if site.kind == "c":
                w = max(w, round(cont + 2 * t["cont_activ_encl"], 6))
            bottom, top = _diffusion_extent(t, row, w)
            start = column == 0 or sites[column - 1].kind == "."
            end   = column + 1 == len(sites) or sites[column + 1].kind == "."
            left  = x - (cont / 2 + t["cont_activ_encl"] if start else half)
            right = x + (cont / 2 + t["cont_activ_encl"] if end else half)

            # A wider diffusion stops short of a narrower neighbour gate (Gat.d),
            # and the neighbour's own width fills the rest of the way.
            stepped = []
            for side in (-1, 1):
                k = column + side
                if not 0 <= k < len(sites) or sites[k].kind != "g" or sites[k].device.w >= w - 1e-9:
                    continue
                edge = column_x(t, k) - side * (sites[k].device.l / 2 + t["gate_activ_space"])
                low, high = _diffusion_extent(t, row, sites[k].device.w)
                stepped.append(side)
                if site.kind == "c" and side * (edge - x) < cont / 2 + t["cont_activ_encl"] - 1e-6:
                    raise LayoutError(f"{stick.path}:{site.token.line}:{site.token.column}: the gate of "
                                      f"{sites[k].device.name} is too long for Cnt.c and Gat.d beside "
                                      f"the contact in column {column}")
                if side > 0:
                    right = edge
                    if edge < x + half:
                        drawing.box("Activ", edge, low, x + half, high)
                else:
                    left = edge
                    if edge > x - half:
                        drawing.box("Activ", x - half, low, edge, high)

            if site.kind == "g" and stepped:
                gate = site.device.l / 2
                beyond = [right - x - gate if side > 0 else x - gate - left for side in stepped]
                if min(beyond) < t["activ_gate_ext"] - 1e-6:
                    raise LayoutError(f"{stick.path}:{site.token.line}:{site.token.column}: "
                                      f"{site.device.name} is wider than a neighbour gate that leaves "
                                      f"less than Act.c of diffusion beyond it")
            drawing.box("Activ", left, bottom, right, top)
            if site.kind == "c":
                centres = _contact_stack(t, bottom, top)
                if site.count:
                    centres = centres[:site.count] if row == "nmos" else centres[-site.count:]
                for y in centres:
                    drawing.box("Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
                low  = centres[0] - cont / 2 - t["m1_cont_endcap"]
                high = centres[-1] + cont / 2 + t["m1_cont_endcap"]
                drawing.m1(site.net, x - t["m1_width"] / 2, low, x + t["m1_width"] / 2, high, site.token)
                stacks[(row, column)] = (low, high)
                if site.net == "VSS" and row == "nmos":
                    drawing.m1("VSS", x - t["m1_width"] / 2, 0, x + t["m1_width"] / 2, high, site.token)
                if site.net == "VDD" and row == "pmos":
                    drawing.m1("VDD", x - t["m1_width"] / 2, low, x + t["m1_width"] / 2, height, site.token)

    _draw_poly(stick, drawing, t)
    _draw_straps(stick, drawing, t)
    _draw_paths(stick, drawing, t, stacks)
    _close(drawing)
    _check_shorts(stick, drawing, drawing.metal, t["m1_space"], "Metal1", "M1.b")
    _check_shorts(stick, drawing, drawing.metal2, M2_SPACE, "Metal2", "M2.b")
    _check_shorts(stick, drawing, drawing.poly, t["poly_space"], "GatPoly", "Gat.b")
    _check_gates(stick, drawing)
    _check_gate_contacts(stick, drawing)
    _draw_pins(stick, drawing, t)
    _draw_notes(stick, drawing)
    return drawing


def _draw_poly(stick, drawing, t):
    pad  = t["cont_size"] / 2 + t["cont_poly_encl"]
    cont = t["cont_size"]
    contacts = {}
    for gc in stick.gate_contacts:
        contacts.setdefault(gc.column, []).append(gc)

    for column in range(stick.sites):
        x = column_x(t, column)
        gates = {row: sites[column] for row, sites in stick.rows.items() if sites[column].kind == "g"}
        crossing = [strap for strap in stick.straps
                    if strap.layer == "poly" and strap.first <= column <= strap.last]
        if not gates and column not in contacts:
            continue

        # vertical poly pieces, one per net in the column; each gate keeps its
        # own length over its diffusion, and the piece between runs at the least
        pieces = {}
        for row, site in gates.items():
            bottom, top = _diffusion_extent(t, row, site.device.w)
            low, high = bottom - t["gate_endcap"], top + t["gate_endcap"]
            length = site.device.l
            drawing.gate(site.net, x - length / 2, low, x + length / 2, high, site.token)
            piece = pieces.setdefault(site.net, [low, high, length])
            piece[0], piece[1], piece[2] = min(piece[0], low), max(piece[1], high), min(piece[2], length)

        for strap in crossing:
            if strap.net in pieces and column in (strap.first, strap.last):
                y = track_y(t, strap.track)
                piece = pieces[strap.net]
                piece[0], piece[1] = min(piece[0], y - POLY_STRAP / 2), max(piece[1], y + POLY_STRAP / 2)

        for gc in contacts.get(column, []):
            y = track_y(t, gc.track)
            drawing.contacts.append((gc, x, y))
            piece = pieces.get(gc.net)
            on_strap = any(strap.net == gc.net and abs(strap.track - gc.track) <= 0.5 for strap in crossing)
            if piece is None and not on_strap:
                raise LayoutError(f"{stick.path}:{gc.token.line}:{gc.token.column}: "
                                  f"gate contact of {gc.net} at column {column} is on no gate")
            if piece is not None:
                piece[0], piece[1] = min(piece[0], y - pad), max(piece[1], y + pad)
            drawing.gate(gc.net, x - pad, y - pad, x + pad, y + pad, gc.token)
            drawing.box("Cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
            drawing.m1(gc.net, x - cont / 2 - t["m1_cont_endcap"], y - t["m1_width"] / 2,
                       x + cont / 2 + t["m1_cont_endcap"], y + t["m1_width"] / 2, gc.token)

        for net, (low, high, length) in pieces.items():
            joined = any(strap.net == net and column in (strap.first, strap.last) for strap in crossing)
            if not joined and not any(gc.net == net for gc in contacts.get(column, [])):
                site = next(site for site in gates.values() if site.net == net)
                raise LayoutError(f"{stick.path}:{site.token.line}:{site.token.column}: "
                                  f"gate of {site.device.name} reaches no gate contact in column {column}")
            site = next(site for site in gates.values() if site.net == net)
            drawing.gate(net, x - length / 2, low, x + length / 2, high, site.token)

        if len(pieces) > 1:
            spans = sorted(pieces.values())
            if spans[0][1] + t["poly_space"] > spans[1][0] + 1e-9:
                site = next(iter(gates.values()))
                raise LayoutError(f"{stick.path}:{site.token.line}:{site.token.column}: "
                                  f"the two gates of column {column} leave no room to cut the poly")


def _draw_straps(stick, drawing, t):
    for strap in stick.straps:
        x0, x1 = column_x(t, strap.first), column_x(t, strap.last)
        y = track_y(t, strap.track)
        drawing.gate(strap.net, x0, y - POLY_STRAP / 2, x1, y + POLY_STRAP / 2, strap.token)

    for path in stick.metal2:
        points = [(column_x(t, column), track_y(t, track)) for column, track in path.points]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            drawing.m2(path.net, min(x0, x1) - M2_WIDTH / 2, min(y0, y1) - M2_WIDTH / 2,
                       max(x0, x1) + M2_WIDTH / 2, max(y0, y1) + M2_WIDTH / 2, path.token)
        for index in (0, -1):
            x, y = points[index]
            neighbour = points[1] if index == 0 else points[-2]
            along_x = neighbour[1] == y
            m2_x = VIA / 2 + (VIA_M2_END if along_x else 0.005)
            m2_y = VIA / 2 + (0.005 if along_x else VIA_M2_END)
            drawing.m2(path.net, x - m2_x, y - m2_y, x + m2_x, y + m2_y, path.token)
            drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            drawing.m1(path.net, x - VIA / 2 - VIA_M1_END, y - VIA / 2 - VIA_M1_SIDE,
                       x + VIA / 2 + VIA_M1_END, y + VIA / 2 + VIA_M1_SIDE, path.token)


def _draw_paths(stick, drawing, t, stacks):
    half = t["m1_width"] / 2
    for path in stick.paths:
        def where(point):
            column, place = point
            x = column_x(t, column)
            if place in ("N", "P"):
                low, high = stacks[("nmos" if place == "N" else "pmos", column)]
                return x, (low + high) / 2
            return x, track_y(t, place)

        for start, end in zip(path.points, path.points[1:]):
            (x0, y0), (x1, y1) = where(start), where(end)
            drawing.m1(path.net, min(x0, x1) - half, min(y0, y1) - half,
                       max(x0, x1) + half, max(y0, y1) + half, path.token)


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*[round(v * 1000) for v in box]))
    return region.merged()


def _boxes(region):
    found = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        found.append(tuple(_round(v / 1000) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(found)


def _close(drawing):
    """Fill same-net notches under M1.b and M2.b, so pads on adjacent tracks leave no slot."""
    notches = ((drawing.metal, "Metal1", drawing.t["m1_space"]), (drawing.metal2, "Metal2", M2_SPACE))
    for metal, layer, space in notches:
        gap = round(space * 500)
        drawing.shapes[layer] = []
        for net, entries in metal.items():
            token = next((tok for _, tok in entries if tok is not None), None)
            closed = _region(box for box, _ in entries).sized(gap).sized(-gap)
            boxes = _boxes(closed)
            metal[net] = [(box, token) for box in boxes]
            drawing.shapes[layer].extend(boxes)


def _check_gates(stick, drawing):
    """Every crossing of GatPoly and Activ is a gate of the table, of its size."""
    expected = {}
    for row, sites in stick.rows.items():
        for column, site in enumerate(sites):
            if site.kind == "g":
                expected[(row, column)] = site.device
    crossings = _region(drawing.shapes["GatPoly"]) & _region(drawing.shapes["Activ"])
    for polygon in crossings.each():
        box = polygon.bbox()
        x, y = box.center().x / 1000, box.center().y / 1000
        column = round((x - drawing.t["column_offset"]) / drawing.t["site_width"])
        row = "nmos" if y < drawing.t["nwell_bottom"] else "pmos"
        device = expected.pop((row, column), None)
        if device is None or not polygon.is_box() or \
                abs(box.width() / 1000 - device.l) > 1e-6 or abs(box.height() / 1000 - device.w) > 1e-6:
            raise LayoutError(f"{stick.path}: GatPoly crosses Activ near x = {x:.3f}, y = {y:.3f} "
                              f"where no gate of the size table is drawn")
    for (row, column), device in expected.items():
        raise LayoutError(f"{stick.path}: the gate of {device.name} in column {column} is not drawn whole")


def _check_gate_contacts(stick, drawing):
    """Cnt.e and Gat.d of every gate contact against all diffusion, neighbours too."""
    t = drawing.t
    activ = _region(drawing.shapes["Activ"])
    for gc, x, y in drawing.contacts:
        for half, space, rule in ((t["cont_size"] / 2, t["cont_poly_activ"], "Cnt.e"),
                                  (t["cont_size"] / 2 + t["cont_poly_encl"], t["gate_activ_space"], "Gat.d")):
            shape = _region([(x - half, y - half, x + half, y + half)])
            near = activ.separation_check(shape, round(space * 1000))
            if not near.is_empty() or not (activ & shape).is_empty():
                raise LayoutError(f"{stick.path}:{gc.token.line}:{gc.token.column}: gate contact at "
                                  f"{gc.column}:{gc.track} is closer than {rule} to a diffusion")


def _check_shorts(stick, drawing, metal, space, layer, rule):
    if db is None:
        raise LayoutError("the klayout module is missing (run with $PYTHON_EXE)")
    regions = {net: _region(box for box, _ in boxes) for net, boxes in metal.items()}
    nets = sorted(regions)
    for i, first in enumerate(nets):
        for second in nets[i + 1:]:
            close = regions[first].separation_check(regions[second], round(space * 1000))
            touching = regions[first] & regions[second]
            if not close.is_empty() or not touching.is_empty():
                token = next((tok for _, tok in metal[second] if tok is not None), None) or \
                        next((tok for _, tok in metal[first] if tok is not None), stick.cell_token)
                where = (close.edges() if not close.is_empty() else touching.edges()).bbox().center()
                raise LayoutError(f"{stick.path}:{token.line}:{token.column}: "
                                  f"{layer} of {first} and {second} touch or come closer than {rule} "
                                  f"near x = {where.x / 1000:.2f}, y = {where.y / 1000:.2f}")


def _draw_pins(stick, drawing, t):
    for net in stick.cell.ports:
        boxes = [box for box, _ in drawing.metal.get(net, [])]
        if not boxes:
            raise LayoutError(f"{stick.path}: port {net} has no Metal1")
        for box in boxes:
            drawing.box("Metal1.pin", *box)
        if net in RAILS:
            y = 0.0 if net == "VSS" else t["cell_height"]
            drawing.labels.append((net, drawing.width / 2, y))
            continue
        points = [point for point in pin_points(t, boxes) if _reachable(drawing, net, *point)]
        if len(points) < t["pin_grid_points"]:
            raise LayoutError(f"{stick.path}: pin {net} covers {len(points)} routing grid crossings "
                              f"that a Via1 can reach, fewer than {int(t['pin_grid_points'])}")
        x, y = points[len(points) // 2]
        drawing.labels.append((net, x, y))


def _draw_notes(stick, drawing):
    """Internal nets are named on the text-only layer, for the hardening deck and probes.
    A name stands on its net's Metal1 where no Metal2 of another net covers it,
    because an extractor gives a name to the top layer under it."""
    for net in sorted(drawing.metal):
        if net in stick.cell.ports:
            continue
        others = [box for other, items in drawing.metal2.items() if other != net for box, _ in items]
        for x, y in _note_points(drawing.metal[net]):
            if not any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in others):
                drawing.notes.append((net, x, y))
                break
        else:
            raise LayoutError(f"{stick.path}: another net's Metal2 covers all the Metal1 of {net}, "
                              f"so its name has no place")


def _note_points(items):
    """The centre of each Metal1 piece, then points every 0.05 um along it."""
    boxes = [box for box, _ in items]
    for x0, y0, x1, y1 in boxes:
        yield (x0 + x1) / 2, (y0 + y1) / 2
    for x0, y0, x1, y1 in boxes:
        steps = int(max(x1 - x0, y1 - y0) / 0.05)
        for k in range(steps + 1):
            if x1 - x0 >= y1 - y0:
                yield x0 + k * 0.05, (y0 + y1) / 2
            else:
                yield (x0 + x1) / 2, y0 + k * 0.05


def _reachable(drawing, net, x, y):
    """A Via1 on the crossing, with its Metal1 and Metal2 end caps along the column,
    keeps M1.b from the other nets' Metal1 and M2.b from the cell's Metal2."""
    landing = {
        "m1": (x - VIA / 2 - VIA_M1_SIDE, y - VIA / 2 - VIA_M1_END, x + VIA / 2 + VIA_M1_SIDE, y + VIA / 2 + VIA_M1_END),
        "m2": (x - VIA / 2 - 0.005, y - VIA / 2 - VIA_M2_END, x + VIA / 2 + 0.005, y + VIA / 2 + VIA_M2_END),
    }
    others = [box for other, boxes in drawing.metal.items() if other != net for box, _ in boxes]
    metal2 = [box for boxes in drawing.metal2.values() for box, _ in boxes]
    for pad, wiring, space in ((landing["m1"], others, drawing.t["m1_space"]), (landing["m2"], metal2, M2_SPACE)):
        pad_region, wiring_region = _region([pad]), _region(wiring)
        if not (pad_region & wiring_region).is_empty():
            return False
        if not wiring_region.separation_check(pad_region, round(space * 1000)).is_empty():
            return False
    return True


def pin_points(t, boxes):
    found = set()
    for x0, y0, x1, y1 in boxes:
        k0 = math.ceil((x0 - t["pin_grid_x_offset"]) / t["pin_grid_x_pitch"] - 1e-6)
        k1 = math.floor((x1 - t["pin_grid_x_offset"]) / t["pin_grid_x_pitch"] + 1e-6)
        j0 = math.ceil(y0 / t["pin_grid_y_pitch"] - 1e-6)
        j1 = math.floor(y1 / t["pin_grid_y_pitch"] + 1e-6)
        for k in range(k0, k1 + 1):
            for j in range(j0, j1 + 1):
                found.add((_round(t["pin_grid_x_offset"] + k * t["pin_grid_x_pitch"]),
                           _round(j * t["pin_grid_y_pitch"])))
    return sorted(found)


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def _replace(path, write):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_gds(drawing, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.name)
    for layer, boxes in drawing.shapes.items():
        index = layout.layer(*LAYERS[layer])
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*[round(v * 1000) for v in box]))
        top.shapes(index).insert(region.merged())
    for layer, texts in (("Metal1.text", drawing.labels), ("TEXT", drawing.notes)):
        index = layout.layer(*LAYERS[layer])
        for text, x, y in texts:
            top.shapes(index).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    _replace(path, lambda name: layout.write(name, options))


def lef_text(drawing):
    t = drawing.t
    number = lambda value: f"{value:.3f}".rstrip("0").rstrip(".")
    lines = [
        "# ---------------------------------------------------------------------------",
        f"# {drawing.name}.lef      abstract written by scstick stick from cells/{drawing.name}.stk",
        "# ---------------------------------------------------------------------------",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {drawing.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {drawing.name} 0 0 ;",
        f"  SIZE {number(drawing.width)} BY {number(t['cell_height'])} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    ports = [label for label, _, _ in drawing.labels]
    for net in ports:
        if net in RAILS:
            direction, use = "INOUT", "POWER" if net == "VDD" else "GROUND"
        else:
            direction, use = ("OUTPUT" if net in OUTPUT else "INPUT"), "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for box in sorted(set(box for box, _ in drawing.metal[net])):
            lines.append("        RECT " + " ".join(number(v) for v in box) + " ;")
        lines += ["    END", f"  END {net}"]

    lines += ["  OBS", "    LAYER Metal1 ;"]
    for net in sorted(drawing.metal):
        if net in ports:
            continue
        for box in sorted(set(box for box, _ in drawing.metal[net])):
            lines.append("      RECT " + " ".join(number(v) for v in box) + " ;")
    if drawing.metal2:
        lines.append("    LAYER Metal2 ;")
        for net in sorted(drawing.metal2):
            for box in sorted(set(box for box, _ in drawing.metal2[net])):
                lines.append("      RECT " + " ".join(number(v) for v in box) + " ;")
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(drawing, path):
    text = lef_text(drawing)
    _replace(path, lambda name: pathlib.Path(name).write_text(text))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="scstick stick", description="stick diagram to GDS and LEF")
    parser.add_argument("stick", help="cells/CELL.stk")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    args = parser.parse_args(argv)

    if db is None:
        print("scstick stick: the klayout module is missing; run with $PYTHON_EXE", file=sys.stderr)
        return 1
    try:
        diagram = stick_reader.read(args.stick)
        drawing = draw(diagram)
    except (stick_reader.StickError, LayoutError, table.TableError, spec.SpecError) as error:
        print(f"scstick stick: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    write_gds(drawing, out / "gds" / f"{drawing.name}.gds")
    write_lef(drawing, out / "lef" / f"{drawing.name}.lef")
    print(f"scstick stick: {drawing.name} {diagram.sites} sites, {drawing.width:.2f} x "
          f"{drawing.t['cell_height']:.2f} um, {len(diagram.cell.devices)} devices")
    return 0
