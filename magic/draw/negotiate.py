# ============================================================================
# negotiate.py  Negotiated-congestion routing and paint list
# ============================================================================

import sys, os, importlib, heapq, numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from place import Cell
import router as R

def mask(r, shapes, layer, hx, hy):
    m = np.zeros((r.nx, r.ny), dtype=np.int16)
    for s in shapes:
        if s[0] == layer: r.stamp(m, s, layer, hx, hy)
    return m

def astar(r, net, src, dst, blk, vblk, pen, vpen):
    L = R.LAYERS
    dpts = np.argwhere(dst[0] | dst[1]); tx = dpts[:, 0].mean(); ty = dpts[:, 1].mean()
    INF = 1e18; dist = {}; prev = {}; pq = []
    for li in (0, 1):
        for ix, iy in np.argwhere(src[li]):
            st = (li, int(ix), int(iy), -1); dist[st] = 0; heapq.heappush(pq, (0, 0, st))
    goal = None
    while pq:
        f, g, st = heapq.heappop(pq)
        if dist.get(st, INF) < g: continue
        li, ix, iy, d = st
        if dst[li][ix, iy]: goal = st; break
        l = L[li]
        for nd, (dx, dy) in enumerate(((1,0),(-1,0),(0,1),(0,-1))):
            jx, jy = ix+dx, iy+dy
            if jx < 0 or jy < 0 or jx >= r.nx or jy >= r.ny or blk[li][jx, jy]: continue
            ng = g + R.STEP[l][0 if nd < 2 else 1] * (1 + pen[li][jx, jy]) + (R.TURN if d not in (-1, nd) else 0)
            ns = (li, jx, jy, nd)
            if ng < dist.get(ns, INF):
                dist[ns] = ng; prev[ns] = st
                heapq.heappush(pq, (ng + (abs(jx-tx)+abs(jy-ty))*0.9, ng, ns))
        if not vblk[0][ix, iy] and not vblk[1][ix, iy]:
            ns = (1-li, ix, iy, -1); ng = g + R.VIA_COST * (1 + vpen[0][ix, iy] + vpen[1][ix, iy])
            if ng < dist.get(ns, INF):
                dist[ns] = ng; prev[ns] = st
                heapq.heappush(pq, (ng + (abs(ix-tx)+abs(iy-ty))*0.9, ng, ns))
    if goal is None: return None
    path = [goal]
    while path[-1] in prev: path.append(prev[path[-1]])
    path.reverse()
    return path

def run(specname, cdl, out, iters=12):
    sys.path.insert(0, os.path.dirname(os.path.abspath(specname)))
    spec = importlib.import_module(os.path.splitext(os.path.basename(specname))[0])
    c = Cell(cdl, spec.islands, spec.breaks)
    if hasattr(spec, 'post'): spec.post(c)
    r = R.Router(c)
    fixed = list(c.shapes)
    nets = [n for n in c.terms if len(c.terms[n]) > 1]
    L = R.LAYERS
    hard = {n: [r.blocked(l, n, R.HW[l]) for l in L] for n in nets}
    vhard = {n: [r.blocked(l, n, R.VIA_HW[l]) for l in L] for n in nets}
    routed = {n: [] for n in nets}
    wmask = {n: [np.zeros((r.nx, r.ny), np.int16)]*2 for n in nets}
    vmask = {n: [np.zeros((r.nx, r.ny), np.int16)]*2 for n in nets}
    centre = {n: [np.zeros((r.nx, r.ny), bool)]*2 for n in nets}
    hist = [np.zeros((r.nx, r.ny), np.float32) for _ in L]
    pres = 0.5
    for it in range(iters):
        for n in nets:
            occ = [sum(wmask[m][k] for m in nets if m != n) for k in (0, 1)]
            vocc = [sum(vmask[m][k] for m in nets if m != n) for k in (0, 1)]
            pen = [hist[k] + pres * 20 * occ[k] for k in (0, 1)]
            vpen = [hist[k] + pres * 20 * vocc[k] for k in (0, 1)]
            ts = [[['locali', *t[1], n]] for t in c.terms[n]]
            tree = list(ts[0]); rest = ts[1:]; new_all = []; cl = [np.zeros((r.nx, r.ny), bool), np.zeros((r.nx, r.ny), bool)]
            ok = True
            while rest:
                rest.sort(key=lambda t: min(abs((a[1]+a[3])/2-(b[1]+b[3])/2)+abs((a[2]+a[4])/2-(b[2]+b[4])/2) for a in tree for b in t))
                t = rest.pop(0)
                src = [r.inside(l, tree) & ~hard[n][k] for k, l in enumerate(L)]
                dst = [r.inside(l, t) & ~hard[n][k] for k, l in enumerate(L)]
                p = astar(r, n, src, dst, hard[n], vhard[n], pen, vpen)
                if p is None: ok = False; break
                new = r.to_shapes(n, p)
                for (li, ix, iy, d) in p: cl[li][ix, iy] = True
                new_all += new; tree += new + t
            routed[n] = new_all; centre[n] = cl
            wmask[n] = [mask(r, new_all, l, R.HW[l], R.HW[l]) for l in L]
            vmask[n] = [mask(r, [s for s in new_all if s[0] != 'viali'], l, *(lambda h: h if isinstance(h, tuple) else (h, h))(R.VIA_HW[l])) for l in L]
            if not ok: print('  unroutable', n)
        # conflicts: a net's own shapes inside another net's occupancy
        conflicts = 0
        tot = [sum(wmask[m][k] for m in nets) for k in (0, 1)]
        for n in nets:
            for k in (0, 1):
                bad = centre[n][k] & ((tot[k] - wmask[n][k]) > 0)
                cnt = int(bad.sum())
                if cnt:
                    conflicts += 1
                    if it == iters-1 or it % 4 == 3:
                        pts = np.argwhere(bad)
                        others = [m for m in nets if m != n and (wmask[m][k][bad] > 0).any()]
                        print('   ', n, L[k], cnt, 'at', pts[0]*R.G + [0, r.y0], 'with', others)
                    hist[k][bad] += 6.0
        print('iteration', it, 'conflicts', conflicts, flush=True)
        if conflicts == 0: break
        pres *= 2.0
    c.shapes = fixed + [s for n in nets for s in routed[n]]
    # close notches between pieces of one net that sit closer than the spacing rule
    extra = []
    for layer in ('locali', 'metal1'):
        sp = R.SP[layer]
        sh = [s for s in c.shapes if s[0] == layer and s[5] is not None]
        for i in range(len(sh)):
            a = sh[i]
            for b in sh[i+1:]:
                if a[5] != b[5]: continue
                ox = min(a[3], b[3]) - max(a[1], b[1]); oy = min(a[4], b[4]) - max(a[2], b[2])
                gx = -ox; gy = -oy
                if ox > 0 and 0 < gy < sp:
                    extra.append([layer, max(a[1], b[1]), min(a[4], b[4]), min(a[3], b[3]), max(a[2], b[2]), a[5]])
                elif oy > 0 and 0 < gx < sp:
                    extra.append([layer, min(a[3], b[3]), max(a[2], b[2]), max(a[1], b[1]), min(a[4], b[4]), a[5]])
    c.shapes += extra
    print('notch fills', len(extra))
    with open(out, 'w') as f:
        f.write('set W %d\n' % c.W)
        for s in c.shapes: f.write('R %s %d %d %d %d\n' % tuple(s[:5]))
        # hvt marker on every pfet gate
        polys = [s for s in c.shapes if s[0] == 'poly']
        for d in [s for s in c.shapes if s[0] == 'pdiff']:
            for p in polys:
                x0 = max(d[1], p[1]); x1 = min(d[3], p[3]); y0 = max(d[2], p[2]); y1 = min(d[4], p[4])
                if x0 < x1 and y0 < y1: f.write('R pmoshvt %d %d %d %d\n' % (x0, y0, x1, y1))
        for pin in ('CLK', 'D', 'DE', 'SCD', 'SCE', 'Q'):
            t = c.terms[pin][0][1]
            f.write('set PIN(%s) {%d %d %d %d}\n' % ((pin,) + tuple(t)))
    print('W', c.W, 'sites', c.W // 460, 'conflicts', conflicts)
    return c

if __name__ == '__main__':
    run(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else 12)
