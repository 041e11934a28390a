"""A small maze router for the fallback layout: li1 first, met1 jumps where li1 can't pass.

Terminals are li1 shapes already drawn (contact pads, the rails). The candidate wire centres
are derived from the shapes present (each edge plus li.3 + li.1/2, each centre) and the pin-grid
points, so a wire can pass any gap the rules allow. A step is illegal when its wire rectangle
breaks the layer's spacing to a fixed shape of another net, or half a spacing to the cell's
sides; the test is done on a 5 nm raster in which shapes are grown by the spacing (a square
grow, so a corner keeps the spacing in x or in y: stricter than the decks' euclidean corners).

All nets are routed together by negotiated congestion (PathFinder, McMurchie and Ebeling 1995):
in each round every net is ripped up and routed again; a step that comes too close to another
net's wire is allowed at a price that grows round by round, and the places where nets met keep
a history cost. The rounds end when no two nets' wires are too close; they fail after a count,
or when the conflicting area stops shrinking.
Geometry is in integer nm.
"""
import numpy as np
from scipy.sparse import csr_matrix
from scipy.sparse.csgraph import dijkstra

from avlatch.tech.sky130a import RULES

PIXEL = 5      # nm, the manufacturing grid
LAYERS = ("li1", "met1", "mcon")


def _nm(um):
    return int(round(um * 1000))


def _snap(v):
    return int(round(v / PIXEL)) * PIXEL


class RouteError(Exception):
    """A net could not be connected; at is the (x, y) nm of the terminal it could not reach,
    and pin the pin left without crossings, where there is one."""

    def __init__(self, message, at=None, pin=None):
        super().__init__(message)
        self.at, self.pin = at, pin


class Rules:
    """The widths, spacings and via sizes the router keeps, read from RULES (nm)."""

    def __init__(self, rules=RULES):
        self.li_w = _nm(rules["li.1"])
        self.li_s = _nm(rules["li.3"])
        self.ct = _nm(rules["ct.1"])
        self.ct_s = _nm(rules["ct.2"])
        self.m1_w = _nm(rules["met1.1"])
        self.m1_s = _nm(rules["met1.2"])
        # met1 landing on an mcon: met1.5 on the two x sides, met1.4 on the two y sides
        self.m1_pad = (self.ct + 2 * _nm(rules["met1.5"]), self.ct + 2 * _nm(rules["met1.4"]))
        self.spacing = {"li1": self.li_s, "met1": self.m1_s, "mcon": self.ct_s}


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def _sat(m):
    """Summed-area table of a raster, one row and column of zeros ahead."""
    if m.dtype != np.int8:
        s = np.zeros((m.shape[0] + 1, m.shape[1] + 1), dtype=np.float64)
        s[1:, 1:] = m.cumsum(0).cumsum(1)
        return s
    # 0/1 rasters sum in place in int32, rows first: three times as fast as numpy's default
    # int64 accumulator, and the sums are exact either way. They stay int32, because their
    # sums are only compared with zero.
    s = np.zeros((m.shape[0] + 1, m.shape[1] + 1), dtype=np.int32)
    np.cumsum(m, 1, dtype=np.int32, out=s[1:, 1:])
    np.cumsum(s[1:, 1:], 0, out=s[1:, 1:])
    return s


class Router:
    """Routes the nets of a cell of width x height nm.

    fixed: {net: {layer: [rects]}} that never move (contact pads, rails).
    extra_xs, extra_ys: wire centres always offered (the pin grid).
    """

    def __init__(self, width, height, fixed, extra_xs=(), extra_ys=(), rules=None,
                 met1_factor=3, via_cost=700):
        self.r = rules or Rules()
        self.width, self.height = width, height
        self.fixed = {net: {lay: list(rects) for lay, rects in by.items()} for net, by in fixed.items()}
        self.routes = {}
        self.x0, self.y0 = -400, -400
        self.nx = (width + 800) // PIXEL + 1
        self.ny = (height + 800) // PIXEL + 1
        self.extra_xs, self.extra_ys = list(extra_xs), list(extra_ys)
        self.met1_factor, self.via_cost = met1_factor, via_cost
        self.edge = {"li1": self.r.li_s // 2, "met1": self.r.m1_s // 2}
        self.hist = {lay: np.zeros((self.nx, self.ny)) for lay in LAYERS}
        self._hard_cache = {}

    # -- shapes ---------------------------------------------------------------------------
    def shapes(self):
        """Every shape: {net: {layer: [rects]}}, fixed and routed."""
        out = {net: {lay: list(rects) for lay, rects in by.items()} for net, by in self.fixed.items()}
        for net, by in self.routes.items():
            for lay, rects in by.items():
                out.setdefault(net, {}).setdefault(lay, []).extend(rects)
        return out

    # -- raster ---------------------------------------------------------------------------
    def _px(self, rect):
        x0, y0, x1, y1 = rect
        return (max((x0 - self.x0) // PIXEL, 0), max((y0 - self.y0) // PIXEL, 0),
                max(-(-(x1 - self.x0) // PIXEL), 0), max(-(-(y1 - self.y0) // PIXEL), 0))

    def _paint(self, source, net, exclude_self=True):
        """Per layer, a raster of the shapes of every other net, grown by the layer spacing."""
        maps = {}
        for lay in LAYERS:
            g = self.r.spacing[lay]
            m = np.zeros((self.nx, self.ny), dtype=np.int8)
            for other, by in source.items():
                if exclude_self and other == net:
                    continue
                for rect in by.get(lay, ()):
                    a, b, c, d = self._px(grow(rect, g))
                    m[a:c, b:d] = 1
            maps[lay] = m
        return maps

    def _hard(self, net):
        if net not in self._hard_cache:
            maps = self._paint(self.fixed, net)
            for lay, e in self.edge.items():
                # keep half a spacing from the cell's sides, so that abutting cells keep theirs
                maps[lay][:self._px((e, 0, e, 0))[0], :] = 1
                maps[lay][self._px((self.width - e, 0, 0, 0))[0]:, :] = 1
            self._hard_cache[net] = {lay: _sat(m) for lay, m in maps.items()}
        return self._hard_cache[net]

    # -- geometry of steps ----------------------------------------------------------------
    def _half(self, lay):
        return self.r.li_w // 2 if lay == "li1" else self.r.m1_w // 2

    def _seg(self, lay, p, q):
        h = self._half(lay)
        return (min(p[0], q[0]) - h, min(p[1], q[1]) - h, max(p[0], q[0]) + h, max(p[1], q[1]) + h)

    def _via(self, p, turned=False):
        """The shapes of an mcon at p: its li1 square, the cut and the met1 landing (met1.5 on
        the x sides, or on the y sides when turned)."""
        c = self.r.ct // 2
        px, py = self.r.m1_pad[0] // 2, self.r.m1_pad[1] // 2
        if turned:
            px, py = py, px
        return {"li1": (p[0] - c, p[1] - c, p[0] + c, p[1] + c),
                "mcon": (p[0] - c, p[1] - c, p[0] + c, p[1] + c),
                "met1": (p[0] - px, p[1] - py, p[0] + px, p[1] + py)}

    def _grid(self, net, shapes):
        """Candidate wire centres: clear of every fixed shape by a spacing, or on its centre."""
        xs, ys = set(self.extra_xs), set(self.extra_ys)
        for lay, s, h in (("li1", self.r.li_s, self.r.li_w // 2), ("met1", self.r.m1_s, self.r.m1_w // 2)):
            for other, by in shapes.items():
                for (x0, y0, x1, y1) in by.get(lay, ()):
                    if other != net:
                        xs.update((x0 - s - h, x1 + s + h))
                        ys.update((y0 - s - h, y1 + s + h))
                    if x1 - x0 < self.width:
                        xs.add((x0 + x1) // 2)
                    ys.add((y0 + y1) // 2)
        e = self.edge["li1"] + self.r.li_w // 2
        xs = sorted({_snap(x) for x in xs if e <= x <= self.width - e})
        ys = sorted({_snap(y) for y in ys if 0 <= y <= self.height})
        return xs, ys

    # -- one net --------------------------------------------------------------------------
    def _rect_sums(self, sat, x0, y0, x1, y1):
        """Vectorised sums of a summed-area table over rects given as nm arrays."""
        a = np.clip((x0 - self.x0) // PIXEL, 0, self.nx)
        b = np.clip((y0 - self.y0) // PIXEL, 0, self.ny)
        c = np.clip(-(-(x1 - self.x0) // PIXEL), 0, self.nx)
        d = np.clip(-(-(y1 - self.y0) // PIXEL), 0, self.ny)
        return sat[c, d] - sat[a, d] - sat[c, b] + sat[a, b]

    def _step_costs(self, lay, x0, y0, x1, y1, length, hard, soft, hist, pres):
        """Cost of steps whose rects are the arrays x0..y1 on a layer; inf where illegal."""
        lo_x, lo_y = self.x0, self.y0
        hi_x, hi_y = self.x0 + (self.nx - 1) * PIXEL, self.y0 + (self.ny - 1) * PIXEL
        cost = length.astype(np.float64)
        illegal = (x0 < lo_x) | (y0 < lo_y) | (x1 > hi_x) | (y1 > hi_y)
        illegal |= self._rect_sums(hard[lay], x0, y0, x1, y1) > 0
        if soft is not None:
            cost += pres * (self._rect_sums(soft[lay], x0, y0, x1, y1) > 0)
            area = np.maximum((x1 - x0) * (y1 - y0) // (PIXEL * PIXEL), 1)
            cost += 2000.0 * self._rect_sums(hist[lay], x0, y0, x1, y1) / area
        cost[illegal] = np.inf
        return cost

    def _graph(self, xs, ys, hard, soft, hist, pres, allow_met1):
        """The routing graph as a sparse matrix over nodes (layer, i, j)."""
        xs, ys = np.array(xs, dtype=np.int64), np.array(ys, dtype=np.int64)
        nx, ny = len(xs), len(ys)
        idx = lambda k, i, j: k * nx * ny + i * ny + j
        rows, cols, vals = [], [], []
        layers = ("li1", "met1") if allow_met1 else ("li1",)
        for k, lay in enumerate(layers):
            h = self._half(lay)
            factor = 1 if lay == "li1" else self.met1_factor
            # steps along x
            i, j = np.meshgrid(np.arange(nx - 1), np.arange(ny), indexing="ij")
            i, j = i.ravel(), j.ravel()
            c = self._step_costs(lay, xs[i] - h, ys[j] - h, xs[i + 1] + h, ys[j] + h,
                                 factor * (xs[i + 1] - xs[i]), hard, soft, hist, pres)
            ok = np.isfinite(c)
            rows.append(idx(k, i, j)[ok]); cols.append(idx(k, i + 1, j)[ok]); vals.append(c[ok])
            # steps along y
            i, j = np.meshgrid(np.arange(nx), np.arange(ny - 1), indexing="ij")
            i, j = i.ravel(), j.ravel()
            c = self._step_costs(lay, xs[i] - h, ys[j] - h, xs[i] + h, ys[j + 1] + h,
                                 factor * (ys[j + 1] - ys[j]), hard, soft, hist, pres)
            ok = np.isfinite(c)
            rows.append(idx(k, i, j)[ok]); cols.append(idx(k, i, j + 1)[ok]); vals.append(c[ok])
        turned = None
        if allow_met1:
            i, j = np.meshgrid(np.arange(nx), np.arange(ny), indexing="ij")
            i, j = i.ravel(), j.ravel()
            zero = np.zeros(i.shape, dtype=np.int64)
            c = np.full(i.shape, float(self.via_cost))
            hc = self.r.ct // 2
            for lay in ("li1", "mcon"):
                c += self._step_costs(lay, xs[i] - hc, ys[j] - hc, xs[i] + hc, ys[j] + hc, zero,
                                      hard, soft, hist, pres)
            lands = []
            for hx, hy in ((self.r.m1_pad[0] // 2, self.r.m1_pad[1] // 2),
                           (self.r.m1_pad[1] // 2, self.r.m1_pad[0] // 2)):
                lands.append(self._step_costs("met1", xs[i] - hx, ys[j] - hy, xs[i] + hx, ys[j] + hy,
                                              zero, hard, soft, hist, pres))
            turned = (lands[1] < lands[0]).reshape(nx, ny)
            c += np.minimum(lands[0], lands[1])
            ok = np.isfinite(c)
            rows.append(idx(0, i, j)[ok]); cols.append(idx(1, i, j)[ok]); vals.append(c[ok])
        n = len(layers) * nx * ny
        rows, cols, vals = np.concatenate(rows), np.concatenate(cols), np.concatenate(vals)
        vals = np.maximum(vals, 1e-3)     # csgraph takes an explicit zero as no edge
        return csr_matrix((vals, (rows, cols)), shape=(n, n)), nx, ny, turned

    def _route_net(self, net, terminals, soft, pres, allow_met1=True):
        """Shortest tree of net over its terminals; soft: rasters of the other nets' wires (or
        None to treat them as fixed). Returns (rects by layer, cost) or raises RouteError."""
        hard = self._hard(net)
        xs, ys = self._grid(net, self.fixed)
        h = self.r.li_w // 2
        hist = self._hist_sat if soft is not None else None
        graph, nx, ny, turned = self._graph(xs, ys, hard, soft, hist, pres, allow_met1)

        def nodes_in(rect):
            return {i * ny + j for i, x in enumerate(xs) if rect[0] <= x - h and x + h <= rect[2]
                    for j, y in enumerate(ys) if rect[1] <= y - h and y + h <= rect[3]}

        groups = []
        for t in terminals:
            nodes = set()
            for rect in t:
                nodes |= nodes_in(rect)
            if not nodes:
                raise RouteError(f"net {net}: terminal at ({t[0][0] / 1000:.3f}, {t[0][1] / 1000:.3f}) um "
                                 f"holds no grid point")
            groups.append(nodes)
        tree = set(groups[0])
        left = [g for g in groups[1:] if not (g & tree)]
        rects, total = {}, 0.0
        layer_of = ("li1", "met1")
        while left:
            dist, pred, _ = dijkstra(graph, directed=False, indices=sorted(tree), min_only=True,
                                     return_predecessors=True)
            best = None
            for k, g in enumerate(left):
                for node in sorted(g):
                    if np.isfinite(dist[node]) and (best is None or dist[node] < best[0]):
                        best = (dist[node], node, k)
            if best is None:
                i, j = divmod(min(left[0]), ny)
                raise RouteError(f"net {net}: no path to its terminal at ({xs[i] / 1000:.3f}, "
                                 f"{ys[j] / 1000:.3f}) um", at=(int(xs[i]), int(ys[j])))
            total += best[0]
            path = [best[1]]
            while path[-1] not in tree:
                path.append(int(pred[path[-1]]))
            path = path[::-1]
            for a, b in zip(path, path[1:]):
                ka, (ia, ja) = divmod(a, nx * ny)[0], divmod(a % (nx * ny), ny)
                kb, (ib, jb) = divmod(b, nx * ny)[0], divmod(b % (nx * ny), ny)
                pa, pb = (xs[ia], ys[ja]), (xs[ib], ys[jb])
                if ka == kb:
                    lay = layer_of[ka]
                    rects.setdefault(lay, []).append(self._seg(lay, pa, pb))
                else:
                    for lay, rect in self._via(pa, bool(turned[ia, ja])).items():
                        rects.setdefault(lay, []).append(rect)
            tree.update(path)
            tree.update(left[best[2]])
            left = [g for k, g in enumerate(left) if k != best[2] and not (g & tree)]
        return rects, total

    # -- all nets -------------------------------------------------------------------------
    def conflicts(self):
        """Per layer, the raster where wires of two nets come closer than the spacing, and the
        set of nets involved."""
        counts = {lay: np.zeros((self.nx, self.ny), dtype=np.int16) for lay in LAYERS}
        shapes = self.shapes()
        routed_px = {}
        for net, by in shapes.items():
            for lay in LAYERS:
                half = -(-self.r.spacing[lay] // 2)
                m = np.zeros((self.nx, self.ny), dtype=bool)
                for rect in by.get(lay, ()):
                    a, b, c, d = self._px(grow(rect, half))
                    m[a:c, b:d] = True
                counts[lay] += m
                routed_px[(net, lay)] = m
        bad, nets = {}, set()
        for lay in LAYERS:
            clash = counts[lay] >= 2
            bad[lay] = clash
            if clash.any():
                for net in shapes:
                    if (routed_px[(net, lay)] & clash).any():
                        nets.add(net)
        return bad, nets

    def route_all(self, terminals, order, rounds=30, patience=5, allow_met1=True):
        """Route every net of order (terminals: {net: [[rects], ...]}) by negotiated congestion.
        Returns the total cost; raises RouteError when conflicts remain after the rounds, or
        when patience rounds in a row did not lessen the conflicting area."""
        pres = 400.0
        best, since = None, 0
        for rnd in range(rounds):
            total = 0
            self._hist_sat = {lay: _sat(self.hist[lay]) for lay in LAYERS}
            # each round starts one net later, so no net is always routed last
            k = rnd % len(order)
            for net in order[k:] + order[:k]:
                if len(terminals[net]) < 2:
                    continue
                self.routes.pop(net, None)
                soft = self._paint(self.routes, net)
                soft = {lay: _sat(m) for lay, m in soft.items()}
                rects, cost = self._route_net(net, terminals[net], soft, pres, allow_met1)
                self.routes[net] = rects
                total += cost
            bad, nets = self.conflicts()
            if not nets:
                return total
            area = sum(int(b.sum()) for b in bad.values())
            if best is None or area < best:
                best, since = area, 0
            else:
                since += 1
                if since >= patience:
                    break
            for lay in LAYERS:
                self.hist[lay] += bad[lay]
            pres *= 1.6
        raise RouteError(f"nets {', '.join(sorted(nets))} still too close after {rnd + 1} rounds")

    def prefer_li1(self, terminals, order):
        """After route_all: route again in li1 alone each net that took met1, every other wire
        held fixed, and keep the li1 route where one exists (met1 stays where li1 can't pass)."""
        blocked = 1e12
        for net in order:
            if not self.routes.get(net, {}).get("met1"):
                continue
            kept = self.routes.pop(net)
            soft = {lay: _sat(m) for lay, m in self._paint(self.routes, net).items()}
            try:
                rects, cost = self._route_net(net, terminals[net], soft, blocked, allow_met1=False)
            except RouteError:
                rects, cost = None, blocked
            self.routes[net] = rects if cost < blocked else kept
