# ============================================================================
# negotiate.py  Negotiated-congestion routing and paint list
# ============================================================================

import sys, os, importlib, heapq, random, numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from place import Cell, SIGNAL_PINS
import router, gaps

def mask(maze, shapes, layer, hx, hy):
    m = np.zeros((maze.nx, maze.ny), dtype=np.int16)
    for s in shapes:
        if s[0] == layer: maze.stamp(m, s, layer, hx, hy)
    return m

WINDOW = 100    # search margin around a net's ends, in grid steps

# A node is a layer and a grid point, numbered within the search window, and
# a turn is charged against the direction that first reached the node, which
# keeps the search fast at some cost in wire shape.
def astar(maze, net, src, dst, blocked, via_blocked, penalty, via_penalty):
    targets = np.argwhere(dst[0] | dst[1])
    if not len(targets): return None
    # the search keeps to the box around both ends and a margin, which
    # bounds the time that a net with no route takes to give up
    ends = np.vstack([targets, np.argwhere(src[0] | src[1])])
    x0, y0 = np.maximum(ends.min(axis=0) - WINDOW, 0)
    x1, y1 = np.minimum(ends.max(axis=0) + WINDOW + 1, (maze.nx, maze.ny))
    window = (slice(x0, x1), slice(y0, y1))
    wx, wy = int(x1 - x0), int(y1 - y0); size = wx * wy
    tx = targets[:, 0].mean() - x0; ty = targets[:, 1].mean() - y0
    flat = lambda array: array[window].ravel().tolist()
    across, along = [], []
    for k, layer in enumerate(router.LAYERS):
        across.append(flat(router.STEP[layer][0] * (1 + penalty[k])))
        along.append(flat(router.STEP[layer][1] * (1 + penalty[k])))
    closed = [flat(blocked[0]), flat(blocked[1])]
    goal_at = [flat(dst[0]), flat(dst[1])]
    via_open = flat(~via_blocked[0] & ~via_blocked[1])
    via_cost = flat(router.VIA_COST * (1 + via_penalty[0] + via_penalty[1]))
    INF = 1e18; dist = [INF] * (2 * size); prev = [-1] * (2 * size); pq = []
    for k in (0, 1):
        for ix, iy in np.argwhere(src[k][window]):
            node = k * size + int(ix) * wy + int(iy); dist[node] = 0; pq.append((0, 0, node, -1))
    heapq.heapify(pq)
    turn = router.TURN; goal = -1
    while pq:
        f, g, node, d = heapq.heappop(pq)
        if g > dist[node]: continue
        k, r = divmod(node, size)
        if goal_at[k][r]: goal = node; break
        ix, iy = divmod(r, wy)
        base = k * size
        for nd, jx, jy in ((0, ix+1, iy), (1, ix-1, iy), (2, ix, iy+1), (3, ix, iy-1)):
            if jx < 0 or jy < 0 or jx >= wx or jy >= wy: continue
            q = jx * wy + jy
            if closed[k][q]: continue
            ng = g + (across[k][q] if nd < 2 else along[k][q]) + (turn if d not in (-1, nd) else 0)
            if ng < dist[base + q]:
                dist[base + q] = ng; prev[base + q] = node
                heapq.heappush(pq, (ng + (abs(jx - tx) + abs(jy - ty)) * 0.9, ng, base + q, nd))
        if via_open[r]:
            other = (1 - k) * size + r; ng = g + via_cost[r]
            if ng < dist[other]:
                dist[other] = ng; prev[other] = node
                heapq.heappush(pq, (ng + (abs(ix - tx) + abs(iy - ty)) * 0.9, ng, other, -1))
    if goal < 0: return None
    path = [goal]
    while prev[path[-1]] >= 0: path.append(prev[path[-1]])
    path.reverse()
    points = []
    for node in path:
        k, r = divmod(node, size); ix, iy = divmod(r, wy)
        points.append((k, ix + int(x0), iy + int(y0), -1))
    return points

def run(specname, cdl, out, iters=12, seed=0):
    sys.path.insert(0, os.path.dirname(os.path.abspath(specname)))
    spec = importlib.import_module(os.path.splitext(os.path.basename(specname))[0])
    cell = Cell(cdl, spec.islands, spec.breaks)
    if hasattr(spec, 'post'): spec.post(cell)
    maze = router.Router(cell)
    # Trunks and pin pads are drawn where the designer puts them, so they
    # must already keep their spacing to every fixed shape of another net.
    for t in [s for s in cell.shapes if s[6:] and s[6][0] in ('trunk', 'pin') and s[0] in router.SPACING]:
        for s in cell.shapes:
            if s[0] == t[0] and s[5] not in (None, t[5]):
                gap_x, gap_y = gaps.separation(t, s)
                if gap_x < router.SPACING[t[0]] and gap_y < router.SPACING[t[0]]:
                    kind = 'trunk' if t[6][0] == 'trunk' else 'pin pad'
                    raise SystemExit(f"{kind} of {t[5]} at y {(t[2] + t[4]) // 2} comes within {router.SPACING[t[0]]} nm of {s[5]} {tuple(s[1:5])}")
    fixed = list(cell.shapes)
    nets = [n for n in cell.terminals if len(cell.terminals[n]) > 1]
    layers = router.LAYERS
    wire_blocked = {n: [maze.blocked(l, n, router.HALF_WIDTH[l]) for l in layers] for n in nets}
    via_blocked = {n: [maze.blocked(l, n, router.VIA_HALF_SIZE[l]) for l in layers] for n in nets}
    # mcon spacing holds between contacts of one net too, such as a pin
    # pad's own mcon and a via that a wire drops beside it
    contacts = maze.near_contacts()
    for n in nets: via_blocked[n][0] |= contacts
    pads = getattr(cell, 'pin_shapes', {})
    routed = {n: [] for n in nets}
    wire_mask = {n: [np.zeros((maze.nx, maze.ny), np.int16)]*2 for n in nets}
    via_mask = {n: [np.zeros((maze.nx, maze.ny), np.int16)]*2 for n in nets}
    centre = {n: [np.zeros((maze.nx, maze.ny), bool)]*2 for n in nets}
    via_centre = {n: np.zeros((maze.nx, maze.ny), bool) for n in nets}
    history = [np.zeros((maze.nx, maze.ny), np.float32) for _ in layers]
    # The present-congestion factor grows slowly and a conflict leaves a
    # large history cost, so that crowded nets move apart over many rounds.
    # A seed other than 0 reorders the nets in every round from a fixed
    # sequence, which settles some crowded cells that a fixed order cycles on.
    pressure = 0.2
    shuffle = random.Random(seed)
    for it in range(iters):
        unroutable = []
        order = list(nets)
        if seed: shuffle.shuffle(order)
        for n in order:
            occupancy = [sum(wire_mask[m][k] for m in nets if m != n) for k in (0, 1)]
            via_occupancy = [sum(via_mask[m][k] for m in nets if m != n) for k in (0, 1)]
            penalty = [history[k] + pressure * 20 * occupancy[k] for k in (0, 1)]
            via_penalty = [history[k] + pressure * 20 * via_occupancy[k] for k in (0, 1)]
            terminals = [[[t[0], *t[1], n]] + ([[pads[n][0], *pads[n][1], n]] if n in pads and i == cell.pad_terminal[n] else [])
                         for i, t in enumerate(cell.terminals[n])]
            tree = list(terminals[0]); rest = terminals[1:]; new_all = []; centres = [np.zeros((maze.nx, maze.ny), bool), np.zeros((maze.nx, maze.ny), bool)]
            vias = np.zeros((maze.nx, maze.ny), bool)
            own = np.zeros((maze.nx, maze.ny), bool)
            ok = True
            while rest:
                rest.sort(key=lambda t: min(abs((a[1]+a[3])/2-(b[1]+b[3])/2)+abs((a[2]+a[4])/2-(b[2]+b[4])/2) for a in tree for b in t))
                t = rest.pop(0)
                src = [maze.inside(l, tree) & ~wire_blocked[n][k] for k, l in enumerate(layers)]
                dst = [maze.inside(l, t) & ~wire_blocked[n][k] for k, l in enumerate(layers)]
                path = astar(maze, n, src, dst, wire_blocked[n], [via_blocked[n][0] | own, via_blocked[n][1]], penalty, via_penalty)
                if path is None: ok = False; break
                new = maze.to_shapes(n, path)
                for (li, ix, iy, d) in path: centres[li][ix, iy] = True
                # a later branch of the net may share one of these vias but not crowd it
                reach = (router.SPACING['viali'] + 170) // router.GRID_PITCH - 1
                for a, b in zip(path, path[1:]):
                    if a[0] != b[0]:
                        vias[a[1], a[2]] = True
                        own[max(0, a[1]-reach):a[1]+reach+1, max(0, a[2]-reach):a[2]+reach+1] = True
                own &= ~vias
                new_all += new; tree += new + t
            routed[n] = new_all; centre[n] = centres; via_centre[n] = vias
            wire_mask[n] = [mask(maze, new_all, l, router.HALF_WIDTH[l], router.HALF_WIDTH[l]) for l in layers]
            via_mask[n] = [mask(maze, [s for s in new_all if s[0] != 'viali'], l, *(lambda h: h if isinstance(h, tuple) else (h, h))(router.VIA_HALF_SIZE[l])) for l in layers]
            via_mask[n][0] = via_mask[n][0] | mask(maze, new_all, 'viali', 85, 85)
            if not ok: unroutable.append(n)
        # Conflicts are a net's own shapes inside another net's occupancy, and
        # a net left unrouted counts as one, so that no run ends clean without it.
        conflicts = len(unroutable)
        if unroutable: print('  unroutable', ' '.join(unroutable))
        total = [sum(wire_mask[m][k] for m in nets) for k in (0, 1)]
        for n in nets:
            for k in (0, 1):
                bad = centre[n][k] & ((total[k] - wire_mask[n][k]) > 0)
                # a via pad is wider than a wire, so vias are checked against the other nets' via masks
                via_total = sum(via_mask[m][k] for m in nets if m != n)
                bad |= via_centre[n] & (via_total > 0)
                count = int(bad.sum())
                if count:
                    conflicts += 1
                    if it == iters-1 or it % 4 == 3:
                        pts = np.argwhere(bad)
                        others = [m for m in nets if m != n and (wire_mask[m][k][bad] > 0).any()]
                        print('   ', n, layers[k], count, 'at', pts[0]*router.GRID_PITCH + [0, maze.y0], 'with', others)
                    history[k][bad] += 20.0
        print('iteration', it, 'conflicts', conflicts, flush=True)
        if conflicts == 0: break
        pressure *= 1.2
    cell.shapes = fixed + [s for n in nets for s in routed[n]]
    # close notches between pieces of one net that sit closer than the spacing rule
    extra = []
    for layer in ('locali', 'metal1'):
        spacing = router.SPACING[layer]
        layer_shapes = [s for s in cell.shapes if s[0] == layer and s[5] is not None]
        for i in range(len(layer_shapes)):
            a = layer_shapes[i]
            for b in layer_shapes[i+1:]:
                if a[5] != b[5]: continue
                ox = min(a[3], b[3]) - max(a[1], b[1]); oy = min(a[4], b[4]) - max(a[2], b[2])
                gx = -ox; gy = -oy
                if ox > 0 and 0 < gy < spacing:
                    extra.append([layer, max(a[1], b[1]), min(a[4], b[4]), min(a[3], b[3]), max(a[2], b[2]), a[5]])
                elif oy > 0 and 0 < gx < spacing:
                    extra.append([layer, min(a[3], b[3]), max(a[2], b[2]), max(a[1], b[1]), min(a[4], b[4]), a[5]])
    cell.shapes += extra
    print('notch fills', len(extra))
    with open(out, 'w') as f:
        f.write('set cell_width %d\n' % cell.width)
        for s in cell.shapes: f.write('rectangle %s %d %d %d %d\n' % tuple(s[:5]))
        # hvt marker on every pfet gate
        polys = [s for s in cell.shapes if s[0] == 'poly']
        for d in [s for s in cell.shapes if s[0] == 'pdiff']:
            for p in polys:
                x0 = max(d[1], p[1]); x1 = min(d[3], p[3]); y0 = max(d[2], p[2]); y1 = min(d[4], p[4])
                if x0 < x1 and y0 < y1: f.write('rectangle pmoshvt %d %d %d %d\n' % (x0, y0, x1, y1))
        pin_shapes = getattr(cell, 'pin_shapes', {})
        for pin in [pin for pin in SIGNAL_PINS if pin in cell.terminals]:
            layer, t = pin_shapes.get(pin, ('locali', cell.terminals[pin][0][1]))
            f.write('set PIN(%s) {%s %d %d %d %d}\n' % ((pin, layer) + tuple(t)))
    print(gaps.report(cell, [s for n in nets for s in routed[n]]))
    print('W', cell.width, 'sites', cell.width // 460, 'conflicts', conflicts)
    return cell

if __name__ == '__main__':
    run(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else 12,
        int(sys.argv[5]) if len(sys.argv) > 5 else 0)
