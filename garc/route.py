# ============================================================================
# route.py : Metal1 and poly wiring of a grid-routed slice
# ============================================================================
# Reads the placement of cells/NAME/layout.py and writes cells/NAME/wiring.toml.
# It routes every
# signal net on two layers, Metal1 and GatPoly, joined by poly contacts, by
# negotiated congestion: each net is routed by shortest paths, nets that
# come too close pay more on the next pass, until no two nets come closer
# than the kit's spacing allows. The spacing is kept on the grid:
#
#   Metal1 line to line        4 steps (340 nm >= 160 + 180)
#   Metal1 line to contact pad 4 across, 5 along (pad 160 by 260 nm)
#   poly line to line          4 steps (340 nm >= 130 + 180)
#   poly line to contact pad   5 steps (pad 300 nm)
#   contact to contact         6 steps (poly pads)
#
# Usage: build/venv/bin/python -m garc.route NAME. Fixed order and no random
# choice, so a run always gives the same wiring.

import argparse
import heapq
import pathlib
import sys

import klayout.db as db
import numpy as np

from garc import build, strips, tech
from garc.tech import rule

STEP = strips.STEP
M1, POLY = 0, 1
INF = float("inf")

M1_HALF, POLY_HALF = rule("M1.a") // 2, rule("Gat.a") // 2
PAD_M1 = (rule("Cnt.a") // 2, rule("Cnt.a") // 2 + rule("M1.c1"))     # half sizes x, y
PAD_POLY = rule("Cnt.a") // 2 + rule("Cnt.d")
EDGE = 90                                                              # half of a spacing, to the cell edge
TIE_REACH = 150                                                        # rail-tie Activ of kit cells, past the edge

COST_M1, COST_POLY, COST_CONTACT = 1.0, 1.3, 4.0


class RouteError(Exception):
    pass


def dilate(a, rx, ry):
    """Grow a boolean grid by rx steps across and ry steps up and down."""
    out = np.zeros_like(a)
    ny, nx = a.shape
    for dy in range(-ry, ry + 1):
        for dx in range(-rx, rx + 1):
            ys = slice(max(0, dy), ny + min(0, dy))
            yd = slice(max(0, -dy), ny + min(0, -dy))
            xs = slice(max(0, dx), nx + min(0, dx))
            xd = slice(max(0, -dx), nx + min(0, -dx))
            out[yd, xd] |= a[ys, xs]
    return out


class Grid:
    def __init__(self, placement, signals):
        self.p = placement
        self.signals = list(signals)
        self.w = placement.width
        self.nx = self.w // STEP + 1
        self.ny = tech.HEIGHT // STEP + 1
        xs = np.arange(self.nx) * STEP
        ys = np.arange(self.ny) * STEP
        self.X, self.Y = np.meshgrid(xs, ys)
        self.nets = sorted({n for n, *_ in placement.m1 + placement.poly} | set(self.signals))
        self._legal()
        self._fixed()

    # ------------------------------------------------------------------------
    # Static legality and fixed shapes
    # ------------------------------------------------------------------------

    def _inside(self, box, ex=0, ey=None):
        ey = ex if ey is None else ey
        x0, y0, x1, y1 = box
        return (self.X > x0 - ex) & (self.X < x1 + ex) & (self.Y > y0 - ey) & (self.Y < y1 + ey)

    def _legal(self):
        X, Y, w, h = self.X, self.Y, self.w, tech.HEIGHT
        # a line beside a rail keeps M1.e, as its run may pass 1 um; a pad keeps M1.b
        rail, line = tech.RAIL_W // 2 + rule("M1.b"), tech.RAIL_W // 2 + rule("M1.e")
        self.ok_m1 = (X - M1_HALF >= EDGE) & (X + M1_HALF <= w - EDGE) & \
                     (Y - M1_HALF >= line) & (Y + M1_HALF <= h - line)
        # poly keeps Gat.d from the rail ties of the kit's cells in the rows
        # above and below, whose Activ reaches TIE_REACH past the row edge
        tie = TIE_REACH + rule("Gat.d")
        self.ok_poly = (X - POLY_HALF >= EDGE) & (X + POLY_HALF <= w - EDGE) & \
                       (Y - POLY_HALF >= tie) & (Y + POLY_HALF <= h - tie)
        self.ok_ct = (X - PAD_POLY >= EDGE) & (X + PAD_POLY <= w - EDGE) & \
                     (Y - PAD_M1[1] >= rail) & (Y + PAD_M1[1] <= h - rail)
        for box in self.p.activ:
            self.ok_poly &= ~self._inside(box, rule("Gat.d") + POLY_HALF)
            self.ok_ct &= ~self._inside(box, rule("Cnt.e") + rule("Cnt.a") // 2)

    def _fixed(self):
        """Nodes each net owns through its fixed shapes, and nodes they deny to others."""
        shape = (self.ny, self.nx)
        self.own = {(n, L): np.zeros(shape, bool) for n in self.nets for L in (M1, POLY)}
        self.deny = {(n, L): np.zeros(shape, bool) for n in self.nets for L in (M1, POLY, 2)}
        self.terminals = {n: [] for n in self.nets}
        space_m1, space_poly = rule("M1.b"), rule("Gat.b")
        for layer, shapes in ((M1, self.p.m1), (POLY, self.p.poly)):
            for net, x0, y0, x1, y1 in shapes:
                box = (x0, y0, x1, y1)
                inside = self._inside(box)
                if layer == M1:
                    # nodes whose 160 nm box lies inside the shape's reach
                    inside = self._inside(box, 0) & self.ok_m1
                    line = self._inside(box, space_m1 + M1_HALF)
                    pad = self._inside(box, space_m1 + PAD_M1[0], space_m1 + PAD_M1[1])
                    deny = [(M1, line), (2, pad)]
                else:
                    inside = self._inside(box, 0)
                    line = self._inside(box, space_poly + POLY_HALF)
                    pad = self._inside(box, space_poly + PAD_POLY)
                    deny = [(POLY, line), (2, pad)]
                self.own[(net, layer)] |= inside
                if net in self.signals:
                    nodes = {(layer, int(j), int(i)) for j, i in zip(*np.nonzero(inside))}
                    if nodes:
                        self.terminals[net].append(nodes)
                for other in self.nets:
                    if other != net:
                        for L, mask in deny:
                            self.deny[(other, L)] |= mask
        # a node owned by a net is never denied to it
        for n in self.nets:
            for L in (M1, POLY):
                self.deny[(n, L)] &= ~self.own[(n, L)]

    # ------------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------------

    def route(self, passes, growth=1.3, memory=0.5):
        shape = (self.ny, self.nx)
        occ = {n: {L: np.zeros(shape, bool) for L in ("m1", "poly", "ct")} for n in self.signals}
        hist = {L: np.zeros(shape) for L in ("m1", "poly", "ct")}
        paths = {n: set() for n in self.signals}
        pres = 0.5
        for step in range(1, passes + 1):
            crowded = set(self.signals)
            for net in self.signals:
                if net not in crowded:
                    continue
                for L in occ[net]:
                    occ[net][L][:] = False
                block = self._blockage(occ, net)
                paths[net] = self._route_net(net, block, hist, pres)
                for layer, j, i, ct in paths[net]:
                    occ[net]["m1" if layer == M1 else "poly"][j, i] = True
                    if ct:
                        occ[net]["ct"][j, i] = True
                        occ[net]["m1"][j, i] = occ[net]["poly"][j, i] = True
            self.last = paths
            clashes = self._clashes(occ)
            self.last_clashes = clashes
            total = sum(int(c.sum()) for c in clashes.values())
            per_net = {}
            for net in self.signals:
                m1, poly, ct = self._others(occ, net)
                count = int((occ[net]["m1"] & (m1 > 0)).sum() + (occ[net]["poly"] & (poly > 0)).sum()
                            + (occ[net]["ct"] & (ct > 0)).sum())
                if count:
                    per_net[net] = count
            print(f"route: pass {step}: {total} crowded nodes {per_net}", flush=True)
            if total == 0:
                return paths, occ
            if self._repair(occ, paths, hist):
                print(f"route: pass {step}: crowding cleared by strict rerouting", flush=True)
                return paths, occ
            for L in hist:
                hist[L] += memory * (clashes[L] > 0)
            pres *= growth
        raise RouteError(f"no wiring without crowding after {passes} passes")

    @staticmethod
    def _spread(o):
        """The zones in which one net's shapes deny Metal1, poly and contacts to others."""
        return (
            (dilate(o["m1"], 3, 3) | dilate(o["ct"], 3, 4)).astype(int),
            (dilate(o["poly"], 3, 3) | dilate(o["ct"], 4, 4)).astype(int),
            (dilate(o["m1"], 3, 4) | dilate(o["ct"], 3, 5) | dilate(o["poly"], 4, 4)
             | dilate(o["ct"], 5, 5)).astype(int),
        )

    def _others(self, occ, net):
        key = tuple((n, occ[n]["m1"].tobytes(), occ[n]["poly"].tobytes(), occ[n]["ct"].tobytes()) for n in self.signals)
        if getattr(self, "_cache_key", None) != key:
            self._cache_key = key
            self._spreads = {n: self._spread(occ[n]) for n in self.signals}
            self._totals = [sum(self._spreads[n][k] for n in self.signals) for k in range(3)]
        own = self._spreads[net]
        return tuple(self._totals[k] - own[k] for k in range(3))

    def _repair(self, occ, paths, hist):
        """Reroute each crowded net around all others; keep the result only if all clear."""
        crowded = [n for n in self.signals if n in self._crowded(occ)]
        if len(crowded) > 4:
            return False
        saved = {n: ({L: a.copy() for L, a in occ[n].items()}, set(paths[n])) for n in crowded}
        for net in crowded:
            for L in occ[net]:
                occ[net][L][:] = False
            block = self._blockage(occ, net)
            strict = {L: np.where(b > 0, INF, 0.0) for L, b in block.items()}
            try:
                paths[net] = self._route_net(net, strict, hist, 1.0)
            except RouteError:
                paths[net] = None
            if paths[net] is None:
                for n, (o, p) in saved.items():
                    occ[n] = o
                    paths[n] = p
                return False
            for layer, j, i, ct in paths[net]:
                occ[net]["m1" if layer == M1 else "poly"][j, i] = True
                if ct:
                    occ[net]["ct"][j, i] = True
                    occ[net]["m1"][j, i] = occ[net]["poly"][j, i] = True
        if self._crowded(occ):
            for n, (o, p) in saved.items():
                occ[n] = o
                paths[n] = p
            return False
        return True

    def _crowded(self, occ):
        out = set()
        for net in self.signals:
            m1, poly, ct = self._others(occ, net)
            if (occ[net]["m1"] & (m1 > 0)).any() or (occ[net]["poly"] & (poly > 0)).any() \
                    or (occ[net]["ct"] & (ct > 0)).any():
                out.add(net)
        return out

    def _blockage(self, occ, net):
        m1, poly, ct = self._others(occ, net)
        return {"m1": m1, "poly": poly, "ct": ct}

    def _clashes(self, occ):
        out = {L: np.zeros((self.ny, self.nx)) for L in ("m1", "poly", "ct")}
        for net in self.signals:
            m1, poly, ct = self._others(occ, net)
            out["m1"] += (occ[net]["m1"] & (m1 > 0))
            out["poly"] += (occ[net]["poly"] & (poly > 0))
            out["ct"] += (occ[net]["ct"] & (ct > 0))
        return out

    def _route_net(self, net, block, hist, pres):
        ok_m1 = self.ok_m1 & ~self.deny[(net, M1)]
        ok_poly = self.ok_poly & ~self.deny[(net, POLY)]
        ok_ct = self.ok_ct & ~self.deny[(net, 2)] & ok_m1 & ok_poly
        # a net's own shapes are always usable
        ok_m1 |= self.own[(net, M1)]
        ok_poly |= self.own[(net, POLY)]
        cost = {
            M1: np.where(ok_m1, COST_M1 * (1 + hist["m1"]) * (1 + pres * block["m1"]), INF),
            POLY: np.where(ok_poly, COST_POLY * (1 + hist["poly"]) * (1 + pres * block["poly"]), INF),
        }
        ct_cost = np.where(ok_ct, COST_CONTACT * (1 + hist["ct"]) * (1 + pres * block["ct"]), INF)
        terminals = [t for t in self.terminals[net]]
        if len(terminals) < 2:
            return {(L, j, i, False) for t in terminals for (L, j, i) in t}
        tree = set(terminals[0])
        result = {(L, j, i, False) for (L, j, i) in tree}
        left = terminals[1:]
        while left:
            targets = {}
            for index, t in enumerate(left):
                for node in t:
                    targets[node] = index
            found, path = self._search(tree, targets, cost, ct_cost)
            if found is None:
                near = sorted(min(t) for t in left)
                raise RouteError(f"net {net}: a terminal cannot be reached; open terminals start at "
                                 + ", ".join(f"({L}, {i * STEP}, {j * STEP})" for L, j, i in near))
            index = targets[found]
            for node in left[index]:
                tree.add(node)
                result.add((*node, False))
            for node, ct in path:
                tree.add(node)
                result.add((*node, ct))
            del left[index]
        # a contact marks both layers
        return result

    def _search(self, sources, targets, cost, ct_cost):
        dist = {}
        prev = {}
        heap = []
        for node in sources:
            dist[node] = 0.0
            heap.append((0.0, node))
        heapq.heapify(heap)
        ny, nx = self.ny, self.nx
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, INF):
                continue
            if node in targets and node not in sources:
                path = []
                cur = node
                while cur in prev:
                    before, ct = prev[cur]
                    path.append((cur, ct))
                    if ct:
                        path.append((before, True))
                    cur = before
                return node, path
            L, j, i = node
            steps = []
            for dj, di in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                jj, ii = j + dj, i + di
                if 0 <= jj < ny and 0 <= ii < nx:
                    c = cost[L][jj, ii]
                    if c < INF:
                        steps.append(((L, jj, ii), c, False))
            c = ct_cost[j, i]
            if c < INF:
                steps.append(((1 - L, j, i), c, True))
            for nxt, c, ct in steps:
                nd = d + c
                if nd < dist.get(nxt, INF):
                    dist[nxt] = nd
                    prev[nxt] = (node, ct)
                    heapq.heappush(heap, (nd, nxt))
        return None, None


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def shapes(grid, paths):
    """Merged Metal1 and poly boxes and contacts of each net, notches filled."""
    out = {}
    for net in grid.signals:
        m1, poly = db.Region(), db.Region()
        contacts = []
        for L, j, i, ct in sorted(paths[net]):
            x, y = i * STEP, j * STEP
            if ct:
                contacts.append((x, y))
                m1.insert(db.Box(x - PAD_M1[0], y - PAD_M1[1], x + PAD_M1[0], y + PAD_M1[1]))
                poly.insert(db.Box(x - PAD_POLY, y - PAD_POLY, x + PAD_POLY, y + PAD_POLY))
            elif L == M1:
                m1.insert(db.Box(x - M1_HALF, y - M1_HALF, x + M1_HALF, y + M1_HALF))
            else:
                poly.insert(db.Box(x - POLY_HALF, y - POLY_HALF, x + POLY_HALF, y + POLY_HALF))
        fixed_m1 = db.Region([db.Box(*b) for n, *b in grid.p.m1 if n == net])
        fixed_poly = db.Region([db.Box(*b) for n, *b in grid.p.poly if n == net])
        m1 = (_filled(m1 + fixed_m1, rule("M1.b")) - fixed_m1).merged()
        poly = (_filled(poly + fixed_poly, rule("Gat.b")) - fixed_poly).merged()
        out[net] = {
            "metal1": [[b.left, b.bottom, b.right, b.top] for b in _boxes(m1)],
            "poly": [[b.left, b.bottom, b.right, b.top] for b in _boxes(poly)],
            "contact": [[x, y, 2 * PAD_M1[0], 2 * PAD_M1[1]] for x, y in _cuts(contacts)],
        }
    return out


def _filled(region, space):
    """One net's shapes with gaps and notches under its spacing filled.

    A closing fills straight gaps; a notch across two corners that touch
    diagonally survives it, so each notch still under the spacing is filled
    with the box that spans its two edges, which keeps to the grid."""
    region = region.merged().sized(85).sized(-85)
    for _ in range(3):
        notches = region.notch_check(space)
        if notches.is_empty():
            break
        grid = tech.nm(tech.GRID)
        boxes = db.Region([db.Box(b.left // grid * grid, b.bottom // grid * grid,
                                  -(-b.right // grid) * grid, -(-b.top // grid) * grid)
                           for b in (pair.bbox() for pair in notches.each())])
        region = (region + boxes).merged()
    return region


def _cuts(contacts):
    """One cut for each group of contact nodes closer than Cnt.a + Cnt.b.

    Nodes of one net that lie side by side share their pads, which the
    Metal1 and poly boxes already hold, so one cut serves the group.
    """
    cuts = []
    reach = rule("Cnt.a") + rule("Cnt.b")
    for x, y in sorted(set(contacts)):
        if all(max(abs(x - cx), abs(y - cy)) >= reach for cx, cy in cuts):
            cuts.append((x, y))
    return cuts


def _boxes(region):
    boxes = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def write(wiring, path, cell):
    lines = [
        "# " + "=" * 76,
        f"# wiring.toml : Metal1, poly and contacts of {cell} by net",
        "# " + "=" * 76,
        f"# Generated by python3 -m garc.route {cell} from the placement of layout.py;",
        "# do not edit: change the placement or the router and run it again.",
        "",
    ]
    for net in sorted(wiring):
        lines.append(f"[net.{net}]")
        for key in ("metal1", "poly", "contact"):
            items = ", ".join("[" + ", ".join(str(v) for v in item) + "]" for item in wiring[net][key])
            lines.append(f"{key} = [{items}]")
        lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.route", description="Route a grid-routed slice.")
    parser.add_argument("cell")
    parser.add_argument("--passes", type=int, default=120)
    parser.add_argument("--out", help="default: cells/CELL/wiring.toml")
    parser.add_argument("--keep", help="on failure, write the last pass here")
    parser.add_argument("--nets", help="route only these nets (comma-separated), to study the wiring")
    parser.add_argument("--layout", help="another placement module, to study the wiring")
    parser.add_argument("--growth", type=float, default=1.1, help="growth of the crowding price per pass")
    parser.add_argument("--memory", type=float, default=0.5, help="price added per pass to a crowded node")
    args = parser.parse_args(argv)
    module = build.generator(args.cell) if not args.layout else build.load(args.layout)
    signals = module.NETS
    if args.nets:
        signals = [n for n in signals if n in args.nets.split(",")]
    grid = Grid(module.placement(), signals)
    for net in grid.signals:
        print(f"route: {net}: {len(grid.terminals[net])} terminals")
    out = args.out or build.CELLS_DIR / args.cell / "wiring.toml"
    try:
        paths, _ = grid.route(args.passes, args.growth, args.memory)
    except RouteError as error:
        print(f"route: error: {error}", file=sys.stderr)
        if args.keep:
            write(shapes(grid, grid.last), args.keep, args.cell)
            total = sum(grid.last_clashes.values())
            columns = np.nonzero(total.sum(axis=0))[0]
            print("route: crowded grid columns:", " ".join(str(int(c)) for c in columns))
            for layer, crowded in grid.last_clashes.items():
                for j, i in list(zip(*np.nonzero(crowded)))[:12]:
                    print(f"route: crowded {layer} at ({i * STEP}, {j * STEP})")
            print(f"route: wrote the last pass to {args.keep}")
        return 1
    write(shapes(grid, paths), out, args.cell)
    print(f"route: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
