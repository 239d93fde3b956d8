# ---------------------------------------------------------------------------
# stick.py      reader of text stick diagrams
# ---------------------------------------------------------------------------

import pathlib
import re
from dataclasses import dataclass, field

from scstick import spec, table


class StickError(Exception):
    pass


@dataclass
class Token:
    text: str
    line: int
    column: int


@dataclass
class Site:
    kind: str            # "c" contact, "g" gate, "." nothing
    net: str = ""
    count: int = 0       # contacts kept on the rail side, 0 for all
    device: object = None
    token: Token = None


@dataclass
class Path:
    net: str
    points: list         # (column, where) with where "N", "P", a track number or "rK", a Metal2 row
    token: Token = None


@dataclass
class GateContact:
    net: str
    column: int
    track: int
    token: Token = None


@dataclass
class Strap:
    layer: str           # "poly" or "m2"
    net: str
    first: int
    last: int
    track: int
    token: Token = None


@dataclass
class Stick:
    path: pathlib.Path
    cell: object
    sites: int
    rows: dict = field(default_factory=dict)        # "nmos"/"pmos" -> [Site]
    paths: list = field(default_factory=list)
    gate_contacts: list = field(default_factory=list)
    cell_token: Token = None
    junctions: dict = field(default_factory=dict)   # (row, column) -> net between two gates
    straps: list = field(default_factory=list)      # poly lines
    metal2: list = field(default_factory=list)
    root: pathlib.Path = table.ROOT


ROW_TYPE = {"nmos": "n", "pmos": "p"}
NAME     = r"[A-Za-z_][A-Za-z0-9_]*"
POINT    = re.compile(rf"^(\d+):(N|P|\d+|r\d+)$")
HALF     = re.compile(rf"^(\d+):(\d+)\+$")


# ---------------------------------------------------------------------------
# Tokens
# ---------------------------------------------------------------------------

def _tokens(text, number):
    found = []
    for match in re.finditer(r"\S+", text):
        found.append(Token(match.group(0), number, match.start() + 1))
    return found


def _fail(path, token, message):
    raise StickError(f"{path}:{token.line}:{token.column}: {message}")


def _site(path, token):
    text = token.text
    if text == ".":
        return Site(".", token=token)
    match = re.fullmatch(rf"c:({NAME})(?:/([1-9]))?|g:({NAME})", text)
    if not match:
        _fail(path, token, f"unknown token '{text}' (expected '.', c:NET, c:NET/COUNT or g:DEVICE)")
    net, count, name = match.groups()
    if net:
        return Site("c", net=net, count=int(count or 0), token=token)
    return Site("g", device=name, token=token)


def _point(path, token, sites, tracks, rows=0):
    match = POINT.match(token.text)
    if not match:
        _fail(path, token, f"unknown point '{token.text}' (expected COLUMN:N, COLUMN:P or COLUMN:TRACK)")
    column = int(match.group(1))
    where  = match.group(2)
    if column >= sites:
        _fail(path, token, f"column {column} is past the last column {sites - 1}")
    if where.startswith("r"):
        if not rows:
            _fail(path, token, f"a Metal2 row point '{token.text}' stands only in m1 and m2")
        if int(where[1:]) >= rows:
            _fail(path, token, f"Metal2 row {where[1:]} is past the last row {rows - 1}")
    elif where not in ("N", "P"):
        where = int(where)
        if where >= tracks:
            _fail(path, token, f"track {where} is past the last track {tracks - 1}")
    return column, where


def _strap_point(path, token, sites, tracks):
    match = HALF.match(token.text)
    if not match:
        return _point(path, token, sites, tracks)
    column, track = int(match.group(1)), int(match.group(2)) + 0.5
    if column >= sites or track >= tracks - 1:
        _fail(path, token, f"point '{token.text}' is past the grid")
    return column, track


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read(path, root=table.ROOT):
    path     = pathlib.Path(path)
    template = spec.template(root)
    tracks   = int(template["track_count"])
    rows_m2  = int(template["m2_count"])

    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise StickError(f"{path}: no such stick diagram")

    cell_name = None
    cell_token = None
    sites = None
    rows = {}
    raw_paths = []
    raw_contacts = []
    raw_straps = []
    raw_metal2 = []

    for number, text in enumerate(lines, start=1):
        text = text.split("#", 1)[0]
        tokens = _tokens(text, number)
        if not tokens:
            continue
        keyword, arguments = tokens[0], tokens[1:]

        if keyword.text == "cell":
            if len(arguments) != 1:
                _fail(path, keyword, "cell takes one name")
            cell_name, cell_token = arguments[0].text, arguments[0]
        elif keyword.text == "sites":
            if len(arguments) != 1 or not arguments[0].text.isdigit():
                _fail(path, keyword, "sites takes one whole number")
            sites = int(arguments[0].text)
        elif keyword.text in ROW_TYPE:
            if keyword.text in rows:
                _fail(path, keyword, f"second {keyword.text} row")
            rows[keyword.text] = arguments
        elif keyword.text == "m1":
            if len(arguments) < 3:
                _fail(path, keyword, "m1 takes a net and at least two points")
            raw_paths.append((keyword, arguments))
        elif keyword.text == "m2":
            if len(arguments) < 3:
                _fail(path, keyword, "m2 takes a net and at least two points")
            raw_metal2.append((keyword, arguments))
        elif keyword.text == "poly":
            if len(arguments) != 3:
                _fail(path, keyword, f"{keyword.text} takes a net and two points on one track")
            raw_straps.append((keyword, arguments))
        elif keyword.text == "gc":
            if len(arguments) != 2:
                _fail(path, keyword, "gc takes a net and one point")
            raw_contacts.append((keyword, arguments))
        else:
            _fail(path, keyword, f"unknown keyword '{keyword.text}'")

    if cell_name is None:
        raise StickError(f"{path}: no cell line")
    if sites is None:
        raise StickError(f"{path}: no sites line")
    for row in ROW_TYPE:
        if row not in rows:
            raise StickError(f"{path}: no {row} row")

    cell = table.load(table.table_path(cell_name, root))
    stick = Stick(path, cell, sites, cell_token=cell_token, root=pathlib.Path(root))

    # rows
    for row, tokens in rows.items():
        if len(tokens) != sites:
            where = tokens[sites] if len(tokens) > sites else (tokens[-1] if tokens else None)
            if where is None:
                raise StickError(f"{path}: {row} row is empty")
            _fail(path, where, f"{row} row has {len(tokens)} columns, sites says {sites}")
        stick.rows[row] = [_site(path, token) for token in tokens]

    _check_devices(stick, template)
    _check_strips(stick)

    # paths and gate contacts
    for keyword, arguments in raw_paths:
        points = [_point(path, token, sites, tracks, rows_m2) for token in arguments[1:]]
        for (c0, w0), (c1, w1), token in zip(points, points[1:], arguments[2:]):
            if c0 != c1 and (w0 != w1 or w0 in ("N", "P")):
                _fail(path, token, "a segment runs along one column or one track")
            if c0 != c1 and isinstance(w0, str):
                _fail(path, token, "Metal1 runs along a Metal2 row only across it, along a column")
        stick.paths.append(Path(arguments[0].text, points, arguments[0]))

    for keyword, arguments in raw_contacts:
        column, where = _point(path, arguments[1], sites, tracks)
        if where in ("N", "P"):
            _fail(path, arguments[1], "a gate contact stands on a track")
        stick.gate_contacts.append(GateContact(arguments[0].text, column, where, arguments[0]))

    for keyword, arguments in raw_metal2:
        points = [_point(path, token, sites, tracks, rows_m2) for token in arguments[1:]]
        for (c0, w0), (c1, w1), token in zip(points, points[1:], arguments[2:]):
            if w0 in ("N", "P") or w1 in ("N", "P"):
                _fail(path, token, "Metal2 stands on tracks and rows only")
            if c0 != c1 and w0 != w1:
                _fail(path, token, "a segment runs along one column or one track")
        stick.metal2.append(Path(arguments[0].text, points, arguments[0]))

    for keyword, arguments in raw_straps:
        (c0, w0), (c1, w1) = (_strap_point(path, token, sites, tracks) for token in arguments[1:])
        if w0 in ("N", "P") or w0 != w1 or c0 == c1:
            _fail(path, arguments[1], f"a {keyword.text} strap runs along one track between two columns")
        stick.straps.append(Strap(keyword.text, arguments[0].text, min(c0, c1), max(c0, c1), w0, arguments[0]))

    _check_points(stick)
    _check_nets(stick)
    return stick


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _check_devices(stick, template):
    seen = {}
    for row, sites in stick.rows.items():
        for site in sites:
            if site.kind != "g":
                continue
            name = site.device
            try:
                device = stick.cell.device(name)
            except KeyError:
                _fail(stick.path, site.token, f"device {name} is not in the size table")
            if name in seen:
                _fail(stick.path, site.token, f"device {name} is drawn twice")
            seen[name] = site
            if device.type != ROW_TYPE[row]:
                _fail(stick.path, site.token, f"device {name} is type {device.type}, not in the {row} row")
            if row == "nmos":
                fits = template["nmos_bottom"] + device.w <= template["nmos_top_max"] + 1e-9
            else:
                fits = template["pmos_top"] - device.w >= template["pmos_bottom_min"] - 1e-9
            if not fits:
                _fail(stick.path, site.token, f"device {name} w = {device.w} um does not fit the {row} row")
            site.device = device
            site.net = device.g

    for device in stick.cell.devices:
        if device.name not in seen:
            _fail(stick.path, stick.cell_token, f"device {device.name} of the size table is not drawn")


def _check_strips(stick):
    for row, sites in stick.rows.items():
        for column, site in enumerate(sites):
            if site.kind != "g":
                continue
            device = site.device
            left  = sites[column - 1] if column > 0 else None
            right = sites[column + 1] if column + 1 < len(sites) else None
            if left is None or right is None or left.kind == "." or right.kind == ".":
                _fail(stick.path, site.token, f"gate of {device.name} has no diffusion on both sides")

            terminals = {device.d, device.s}
            sides = []
            for neighbour in (left, right):
                if neighbour.kind == "c":
                    sides.append(neighbour.net)
                else:
                    shared = terminals & {neighbour.device.d, neighbour.device.s}
                    if len(shared) != 1:
                        _fail(stick.path, site.token,
                              f"{device.name} and {neighbour.device.name} share no single diffusion net")
                    sides.append(shared.pop())
            if set(sides) != terminals or (len(terminals) == 2 and sides[0] == sides[1]):
                _fail(stick.path, site.token,
                      f"{device.name} sits between {sides[0]} and {sides[1]}, its table says {device.d} and {device.s}")
            if right.kind == "g":
                stick.junctions[(row, column)] = sides[1]


def _check_points(stick):
    gate_at = {(gc.column, gc.track): gc for gc in stick.gate_contacts}
    for gc in stick.gate_contacts:
        nets = {sites[gc.column].net for sites in stick.rows.values() if sites[gc.column].kind == "g"}
        nets.update(strap.net for strap in stick.straps
                    if abs(strap.track - gc.track) <= 0.5 and strap.first <= gc.column <= strap.last)
        if gc.net not in nets:
            _fail(stick.path, gc.token, f"gate contact of {gc.net} at column {gc.column} is on no gate of {gc.net}")

    for path in stick.paths:
        for column, where in path.points:
            if where in ("N", "P"):
                site = stick.rows["nmos" if where == "N" else "pmos"][column]
                if site.kind != "c" or site.net != path.net:
                    _fail(stick.path, path.token, f"{path.net} ends at {column}:{where}, which is no contact of {path.net}")
            elif (column, where) in gate_at and gate_at[(column, where)].net != path.net:
                _fail(stick.path, path.token,
                      f"{path.net} runs onto the gate contact of {gate_at[(column, where)].net} at {column}:{where}")


def _check_nets(stick):
    drawn = set()
    for sites in stick.rows.values():
        for site in sites:
            if site.kind != ".":
                drawn.add(site.net)
    drawn.update(stick.junctions.values())
    drawn.update(path.net for path in stick.paths)
    drawn.update(gc.net for gc in stick.gate_contacts)
    drawn.update(strap.net for strap in stick.straps)
    drawn.update(path.net for path in stick.metal2)
    drawn.update(("VDD", "VSS"))

    listed = stick.cell.nets()
    for net in sorted(drawn - listed):
        token = _first_use(stick, net)
        _fail(stick.path, token, f"net {net} is in the stick diagram only")
    for net in sorted(listed - drawn):
        _fail(stick.path, stick.cell_token, f"net {net} is in the size table only")


def _first_use(stick, net):
    for sites in stick.rows.values():
        for site in sites:
            if site.kind == "c" and site.net == net:
                return site.token
    for path in stick.paths:
        if path.net == net:
            return path.token
    for gc in stick.gate_contacts:
        if gc.net == net:
            return gc.token
    return stick.cell_token
