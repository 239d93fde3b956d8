# ---------------------------------------------------------------------------
# route.py      wiring of a placed stick diagram
# ---------------------------------------------------------------------------

import heapq
import itertools
import pathlib
import sys

from scstick import layout, spec, table
from scstick import stick as stick_reader

PAD_HALF = layout.VIA / 2 + layout.VIA_M1_SIDE    # Via1 Metal1 pad, half height
ROWS     = 7            # Metal2 rows that take a Via1 (doc/spec.rst)
ROUNDS   = 60
EPS      = 1e-6

COST = {"h": 0.6, "via": 2.0, "m2": 0.8}


class RouteError(Exception):
    pass


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

class Grid:
    """Metal1 tracks and Metal2 rows over the columns of a placed cell, with
    the Metal1 and Metal2 that the placement already holds."""

    def __init__(self, diagram, drawing):
        t = spec.template(diagram.root)
        self.space   = t["m1_space"]
        self.half    = t["m1_width"] / 2
        self.columns = diagram.sites
        self.xs      = [layout.column_x(t, c) for c in range(self.columns)]
        self.tracks  = [layout.track_y(t, k) for k in range(int(t["track_count"]))]
        self.rows    = [layout.track_y(t, f"r{k}") for k in range(ROWS)]
        self.levels  = sorted([("T", k, y) for k, y in enumerate(self.tracks)] +
                              [("V", k, y) for k, y in enumerate(self.rows)], key=lambda level: level[2])

        self.fixed  = [[] for _ in range(self.columns)]      # (y0, y1, net) of the placement's Metal1
        self.fixed2 = {}                                      # (column, row) -> nets of its Metal2
        for net, items in drawing.metal2.items():
            for box, _ in items:
                for k, y in enumerate(self.rows):
                    if box[1] - EPS <= y <= box[3] + EPS:
                        for c, x in enumerate(self.xs):
                            if box[0] - 0.2 <= x <= box[2] + 0.2:
                                self.fixed2.setdefault((c, k), set()).add(net)

        # Via1 of different nets one row apart in a column merge in the
        # extraction of signoff's lvs, though DRC passes them, so they are kept apart.
        self.fixed_vias = {}                                  # (column, row) -> net of the placement's Via1
        for box in drawing.shapes["Via1"]:
            x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            c = min(range(self.columns), key=lambda column: abs(self.xs[column] - x))
            for k, row in enumerate(self.rows):
                if abs(row - y) < EPS:
                    nets = {net for net, items in drawing.metal2.items()
                            for b, _ in items if b[0] - EPS <= x <= b[2] + EPS and b[1] - EPS <= y <= b[3] + EPS}
                    self.fixed_vias[(c, k)] = nets

        self.pins = {}
        for net, items in drawing.metal.items():
            boxes = [box for box, _ in items]
            for box in boxes:
                for c, x in enumerate(self.xs):
                    if box[0] - EPS <= x <= box[2] + EPS:
                        self.fixed[c].append((box[1], box[3], net))
            if net not in ("VDD", "VSS"):
                joined = boxes + [box for box, _ in drawing.metal2.get(net, [])]
                self.pins[net] = [[box for box in group if box in boxes] for group in _pieces(joined)]

        self.wires   = [[] for _ in range(self.columns)]      # (y0, y1, net) of routed Metal1
        self.wires2  = {}                                     # (column, row) -> routed nets
        self.vias    = {}                                     # (column, row) -> nets with a routed Via1
        self.routed  = {}                                     # net -> edges
        self.history = {}
        self.closed  = {}                                     # (column, row) -> the only nets allowed

    def y(self, node):
        kind, _, k = node
        return self.tracks[k] if kind == "T" else self.rows[k]

    def holds(self, node, boxes):
        kind, c, _ = node
        if kind == "M":
            return False
        x, y = self.xs[c], self.y(node)
        return any(box[0] - EPS <= x <= box[2] + EPS and box[1] - EPS <= y <= box[3] + EPS for box in boxes)

    def keep_pins_open(self, ports):
        """No Metal2 of another net on rows 2 to 4 over a port's Metal1, so
        that the routing grid points between them stay open for a Via1."""
        for net in ports:
            for boxes in self.pins.get(net, []):
                for c, x in enumerate(self.xs):
                    if any(box[0] - EPS <= x <= box[2] + EPS for box in boxes):
                        for k in (2, 3, 4):
                            self.closed.setdefault((c, k), set()).add(net)


def _pieces(boxes):
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(_touch(box, other) for other in group)]
        merged = [box]
        for group in joined:
            merged += group
            groups.remove(group)
        groups.append(merged)
    return groups


def _touch(a, b):
    return a[0] <= b[2] + EPS and b[0] <= a[2] + EPS and a[1] <= b[3] + EPS and b[1] <= a[3] + EPS


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

# A node is ("T", column, track) for Metal1 on a track, ("V", column, row) for
# Metal1 under a Via1 on a row, ("M", column, row) for Metal2. Metal1 runs
# along tracks and columns, Metal2 along rows.

def _moves(grid, node):
    kind, c, k = node
    if kind == "T":
        for step in (-1, 1):
            if 0 <= c + step < grid.columns:
                yield ("T", c + step, k), ("h", min(c, c + step), k)
    if kind in ("T", "V"):
        index = next(i for i, level in enumerate(grid.levels) if level[0] == kind and level[1] == k)
        for step in (-1, 1):
            if 0 <= index + step < len(grid.levels):
                other = grid.levels[index + step]
                low, high = sorted((grid.y(node), other[2]))
                yield (other[0], c, other[1]), ("v", c, low, high)
    if kind == "V":
        yield ("M", c, k), ("via", c, k)
    if kind == "M":
        yield ("V", c, k), ("via", c, k)
        for step in (-1, 1):
            if 0 <= c + step < grid.columns:
                yield ("M", c + step, k), ("m2", min(c, c + step), k)


def _shapes(grid, edge):
    """Metal1 spans per column and Metal2 sites of an edge."""
    kind = edge[0]
    if kind == "h":
        _, c, k = edge
        y = grid.tracks[k]
        return [(c, y - grid.half, y + grid.half), (c + 1, y - grid.half, y + grid.half)], []
    if kind == "v":
        _, c, low, high = edge
        return [(c, low - grid.half, high + grid.half)], []
    if kind == "via":
        _, c, k = edge
        y = grid.rows[k]
        return [(c, y - PAD_HALF, y + PAD_HALF)], [(c, k)]
    _, c, k = edge
    return [], [(c, k), (c + 1, k)]


def _near(spans, net, low, high, space):
    return [span for span in spans
            if span[2] != net and span[0] < high + space - EPS and low < span[1] + space - EPS]


def _cost(grid, net, edge, present):
    metal1, metal2 = _shapes(grid, edge)
    if edge[0] == "v":
        cost = 0.3 + 2.0 * (edge[3] - edge[2])
    else:
        cost = COST[edge[0]]
    if edge[0] == "via" and edge[2] in (3, 4):
        cost += 1.5                # a Via1 on these rows closes tracks 3 and 4 of its column

    clashes = 0
    for c, low, high in metal1:
        if _near(grid.fixed[c], net, low, high, grid.space):
            return None
        clashes += len(_near(grid.wires[c], net, low, high, grid.space))
        cost += grid.history.get(("m1", c, round(low, 1)), 0.0)
    for c, k in metal2:
        if (c, k) in grid.closed and net not in grid.closed[(c, k)]:
            return None
        for near in (c - 1, c, c + 1):
            if grid.fixed2.get((near, k), set()) - {net}:
                return None
            clashes += len(grid.wires2.get((near, k), set()) - {net})
        cost += grid.history.get(("m2", c, k), 0.0)
    if edge[0] == "via":
        _, c, k = edge
        for row in (k - 1, k + 1):
            if grid.fixed_vias.get((c, row), set()) - {net}:
                return None
            clashes += len(grid.vias.get((c, row), set()) - {net})
    return cost + present * clashes


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def _nodes(grid):
    for c in range(grid.columns):
        for k in range(len(grid.tracks)):
            yield ("T", c, k)
        for k in range(ROWS):
            yield ("V", c, k)


def _route_net(grid, net, present):
    pieces = grid.pins[net]
    inside = [[node for node in _nodes(grid) if grid.holds(node, boxes)] for boxes in pieces]
    for boxes, nodes in zip(pieces, inside):
        if not nodes:
            raise RouteError(f"{net}: the Metal1 at {boxes[0]} covers no track and no row")
    tree, left, edges = set(inside[0]), set(range(1, len(pieces))), set()
    while left:
        targets = {node: index for index in left for node in inside[index]}
        found = _search(grid, net, tree, targets, present)
        if found is None:
            return None
        path, path_edges, index = found
        tree.update(path)
        tree.update(inside[index])
        edges.update(path_edges)
        left.discard(index)
    return edges


def _search(grid, net, sources, targets, present):
    order = itertools.count()
    dist  = {node: 0.0 for node in sources}
    back  = {}
    heap  = [(0.0, next(order), node) for node in sorted(sources)]
    heapq.heapify(heap)
    while heap:
        d, _, node = heapq.heappop(heap)
        if d > dist.get(node, 1e18):
            continue
        if node in targets and node not in sources:
            path, path_edges, end = [node], [], node
            while node in back:
                node, edge = back[node]
                path.append(node)
                path_edges.append(edge)
            return path, path_edges, targets[end]
        for other, edge in _moves(grid, node):
            cost = _cost(grid, net, edge, present)
            if cost is not None and d + cost < dist.get(other, 1e18) - EPS:
                dist[other] = d + cost
                back[other] = (node, edge)
                heapq.heappush(heap, (d + cost, next(order), other))
    return None


def _place(grid, net, edges, sign):
    for edge in edges:
        metal1, metal2 = _shapes(grid, edge)
        for c, low, high in metal1:
            if sign > 0:
                grid.wires[c].append((low, high, net))
            else:
                grid.wires[c].remove((low, high, net))
        for site in metal2:
            if sign > 0:
                grid.wires2.setdefault(site, set()).add(net)
            else:
                grid.wires2[site].discard(net)
        if edge[0] == "via":
            if sign > 0:
                grid.vias.setdefault(edge[1:], set()).add(net)
            else:
                grid.vias[edge[1:]].discard(net)


def clashes(grid):
    found = set()
    for c in range(grid.columns):
        for a, b in itertools.combinations(grid.wires[c], 2):
            if a[2] != b[2] and a[0] < b[1] + grid.space - EPS and b[0] < a[1] + grid.space - EPS:
                found.add(("m1", c, round(min(a[0], b[0]), 1), *sorted((a[2], b[2]))))
    for (c, k), nets in grid.vias.items():
        for a in nets:
            for b in grid.vias.get((c, k + 1), set()):
                if a != b:
                    found.add(("via", c, k, *sorted((a, b))))
    for (c, k), nets in grid.wires2.items():
        for near in (c, c + 1):
            for a in nets:
                for b in grid.wires2.get((near, k), set()):
                    if a != b:
                        found.add(("m2", c, k, *sorted((a, b))))
    return found


def route(grid):
    """Negotiated routing: nets in conflict are routed again at a rising
    price, and each shared place is remembered, until no two nets clash."""
    order = sorted(grid.pins, key=lambda net: (-len(grid.pins[net]), net))
    present = 2.0
    for _ in range(ROUNDS):
        for net in order:
            if net in grid.routed:
                _place(grid, net, grid.routed.pop(net), -1)
            edges = _route_net(grid, net, present)
            if edges is None:
                raise RouteError(f"{net}: no path joins its pieces")
            grid.routed[net] = edges
            _place(grid, net, edges, 1)
        found = clashes(grid)
        if not found:
            return
        for item in found:
            key = ("m2",) + item[1:3] if item[0] == "via" else item[:3]
            grid.history[key] = grid.history.get(key, 0.0) + 1.0
        present = min(present * 1.3, 500.0)
        crowded = {item[3] for item in found} | {item[4] for item in found}
        order = sorted(order, key=lambda net: net not in crowded)
    shown = ", ".join(f"{item[3]} and {item[4]} at column {item[1]}" for item in sorted(found)[:4])
    raise RouteError(f"{len(found)} clashes left after {ROUNDS} rounds: {shown}")


# ---------------------------------------------------------------------------
# Statements
# ---------------------------------------------------------------------------

def _runs(values):
    group = []
    for value in values:
        if group and value != group[-1] + 1:
            yield group
            group = []
        group.append(value)
    if group:
        yield group


def _level(grid, y):
    for k, value in enumerate(grid.tracks):
        if abs(value - y) < EPS:
            return str(k)
    for k, value in enumerate(grid.rows):
        if abs(value - y) < EPS:
            return f"r{k}"
    raise RouteError(f"no track or row at y = {y}")


def statements(grid, net, edges):
    lines = []
    across = {}
    for edge in edges:
        if edge[0] == "h":
            across.setdefault(edge[2], set()).add(edge[1])
    for k, starts in sorted(across.items()):
        for run in _runs(sorted(starts)):
            lines.append(f"m1    {net:<6} {run[0]}:{k} {run[-1] + 1}:{k}")

    along = {}
    for edge in edges:
        if edge[0] == "v":
            along.setdefault(edge[1], []).append((edge[2], edge[3]))
    for c, spans in sorted(along.items()):
        spans.sort()
        merged = [list(spans[0])]
        for low, high in spans[1:]:
            if low <= merged[-1][1] + EPS:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            if high - low < EPS:
                continue
            lines.append(f"m1    {net:<6} {c}:{_level(grid, low)} {c}:{_level(grid, high)}")

    vias = {(edge[1], edge[2]) for edge in edges if edge[0] == "via"}
    rows = {}
    for edge in edges:
        if edge[0] == "m2":
            rows.setdefault(edge[2], set()).add(edge[1])
    for k, starts in sorted(rows.items()):
        for run in _runs(sorted(starts)):
            ends = [c for c in range(run[0], run[-1] + 2) if (c, k) in vias]
            for a, b in zip(ends, ends[1:]):
                lines.append(f"m2    {net:<6} {a}:r{k} {b}:r{k}")
    return lines


def routed_text(placed, root=table.ROOT):
    """The placed stick diagram with its wiring, as the text of the cell's
    stick diagram."""
    diagram = stick_reader.read(placed, root=root)
    grid = Grid(diagram, layout.draw(diagram))
    grid.keep_pins_open([port for port in diagram.cell.ports if port not in ("VDD", "VSS")])
    route(grid)

    name = diagram.cell.name
    source = pathlib.Path(placed).read_text().splitlines()
    body = source[next(i for i, line in enumerate(source) if line.startswith("cell")):]
    banner = ["# " + "-" * 75,
              f"# {name}.stk      written by scstick/route.py from cells/{pathlib.Path(placed).name}",
              "# " + "-" * 75, ""]
    wiring = ["", "# wiring"]
    for net in sorted(grid.routed):
        wiring += statements(grid, net, grid.routed[net])
    return "\n".join(banner + body + wiring) + "\n"


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m scstick.route",
                                     description="route a placed stick diagram")
    parser.add_argument("placed", help="cells/CELL.place.stk")
    parser.add_argument("out", help="cells/CELL.stk")
    args = parser.parse_args(argv)
    try:
        text = routed_text(args.placed)
    except (RouteError, stick_reader.StickError, layout.LayoutError, table.TableError, spec.SpecError) as error:
        print(f"route: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
