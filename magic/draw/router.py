# ============================================================================
# router.py  Grid maze router for li1 and met1
# ============================================================================

import heapq, numpy as np

G = 10
LAYERS = ['locali', 'metal1']
HW = {'locali': 85, 'metal1': 85}          # half width of a wire
SP = {'locali': 170, 'metal1': 140}        # spacing to other nets
VIA_HW = {'locali': (85, 85), 'metal1': (145, 115)}     # footprint of an mcon on each layer
EDGE = {'locali': 85, 'metal1': 70}        # half spacing kept from the side edges
STEP = {"locali": (1.5, 1.0), "metal1": (1.0, 3.0)}
VIA_COST = 40
TURN = 8

class Router:
    def __init__(self, cell):
        self.c = cell
        self.W = cell.W
        self.nx = self.W // G + 1
        self.y0 = -300; self.y1 = 3020
        self.ny = (self.y1 - self.y0) // G + 1

    def shapes(self, layer):
        return [s for s in self.c.shapes if s[0] == layer]

    def blocked(self, layer, net, hw):
        b = np.zeros((self.nx, self.ny), dtype=bool)
        hx, hy = (hw, hw) if not isinstance(hw, tuple) else hw
        for s in self.shapes(layer) + ([s for s in self.c.shapes if s[0] == 'viali'] if layer == 'locali' else []):
            if s[5] == net: continue
            if s[0] == 'viali': continue
            x0 = s[1] - SP[layer] - hx; x1 = s[3] + SP[layer] + hx; y0 = s[2] - SP[layer] - hy; y1 = s[4] + SP[layer] + hy
            ix0 = max(0, int(np.floor(x0 / G)) + 1); ix1 = min(self.nx, int(np.ceil(x1 / G)))
            iy0 = max(0, int(np.floor((y0 - self.y0) / G)) + 1); iy1 = min(self.ny, int(np.ceil((y1 - self.y0) / G)))
            if ix0 < ix1 and iy0 < iy1: b[ix0:ix1, iy0:iy1] = True
        e = EDGE[layer] + hx
        b[:int(np.ceil(e / G)), :] = True
        b[self.nx - int(np.ceil(e / G)):, :] = True
        return b

    def inside(self, layer, shapes):
        # points whose wire square lies wholly inside a shape, so that joins leave no slivers
        m = np.zeros((self.nx, self.ny), dtype=bool)
        h = HW[layer]
        for s in shapes:
            if s[0] != layer: continue
            ix0 = int(np.ceil((s[1] + h) / G)); ix1 = int(np.floor((s[3] - h) / G)) + 1
            iy0 = int(np.ceil((s[2] + h - self.y0) / G)); iy1 = int(np.floor((s[4] - h - self.y0) / G)) + 1
            if ix0 < ix1 and iy0 < iy1: m[max(0,ix0):ix1, max(0,iy0):iy1] = True
        return m

    def route(self, net, comp_a, comp_b):
        """comp_*: lists of shapes of the net; returns list of new shapes or None"""
        blk = {l: self.blocked(l, net, HW[l]) for l in LAYERS}
        vblk = {l: self.blocked(l, net, VIA_HW[l]) for l in LAYERS}
        src = {l: self.inside(l, comp_a) & ~blk[l] for l in LAYERS}
        dst = {l: self.inside(l, comp_b) & ~blk[l] for l in LAYERS}
        if not any(src[l].any() for l in LAYERS) or not any(dst[l].any() for l in LAYERS):
            return None
        dpts = np.argwhere(dst['locali'] | dst['metal1'])
        tx = dpts[:, 0].mean(); ty = dpts[:, 1].mean()
        INF = 1e18
        dist = {}
        prev = {}
        pq = []
        for li, l in enumerate(LAYERS):
            for ix, iy in np.argwhere(src[l]):
                st = (li, int(ix), int(iy), -1)
                dist[st] = 0
                heapq.heappush(pq, (0, 0, st))
        goal = None
        while pq:
            f, g, st = heapq.heappop(pq)
            if dist.get(st, INF) < g: continue
            li, ix, iy, d = st
            l = LAYERS[li]
            if dst[l][ix, iy]:
                goal = st; break
            for nd, (dx, dy) in enumerate(((1,0),(-1,0),(0,1),(0,-1))):
                jx, jy = ix+dx, iy+dy
                if jx < 0 or jy < 0 or jx >= self.nx or jy >= self.ny: continue
                if blk[l][jx, jy]: continue
                ng = g + STEP[l][0 if nd < 2 else 1] + (TURN if d not in (-1, nd) else 0)
                ns = (li, jx, jy, nd)
                if ng < dist.get(ns, INF):
                    dist[ns] = ng; prev[ns] = st
                    h = (abs(jx - tx) + abs(jy - ty)) * 0.9
                    heapq.heappush(pq, (ng + h, ng, ns))
            # via
            if not vblk['locali'][ix, iy] and not vblk['metal1'][ix, iy]:
                oli = 1 - li
                ns = (oli, ix, iy, -1)
                ng = g + VIA_COST
                if ng < dist.get(ns, INF):
                    dist[ns] = ng; prev[ns] = st
                    heapq.heappush(pq, (ng + (abs(ix-tx)+abs(iy-ty))*0.9, ng, ns))
        if goal is None: return None
        path = [goal]
        while path[-1] in prev: path.append(prev[path[-1]])
        path.reverse()
        return self.to_shapes(net, path)

    def to_shapes(self, net, path):
        out = []
        pts = [(p[0], p[1]*G, p[2]*G + self.y0) for p in path]
        # vias
        for a, b in zip(pts, pts[1:]):
            if a[0] != b[0]:
                x, y = a[1], a[2]
                out.append(['viali', x-85, y-85, x+85, y+85, net])
                out.append(['metal1', x-145, y-115, x+145, y+115, net])
                out.append(['locali', x-85, y-85, x+85, y+85, net])
        # wire segments
        seg = [pts[0]]
        def flush(seg):
            if len(seg) < 2:
                l = LAYERS[seg[0][0]]; x, y = seg[0][1], seg[0][2]; h = HW[l]
                out.append([l, x-h, y-h, x+h, y+h, net]); return
            l = LAYERS[seg[0][0]]; h = HW[l]
            xs = [p[1] for p in seg]; ys = [p[2] for p in seg]
            out.append([l, min(xs)-h, min(ys)-h, max(xs)+h, max(ys)+h, net])
        for p in pts[1:]:
            q = seg[-1]
            if p[0] != q[0]:
                flush(seg); seg = [p]; continue
            if len(seg) >= 2:
                horiz = seg[0][2] == seg[-1][2]
                if (horiz and p[2] != q[2]) or (not horiz and p[1] != q[1]):
                    flush(seg); seg = [q, p]; continue
            seg.append(p)
        flush(seg)
        return out

def route_net(router, net, terms):
    """terms: list of terminal shape lists; connect all into one tree"""
    tree = list(terms[0])
    rest = [list(t) for t in terms[1:]]
    while rest:
        # nearest terminal first
        def d(t):
            return min(abs((a[1]+a[3])/2-(b[1]+b[3])/2)+abs((a[2]+a[4])/2-(b[2]+b[4])/2) for a in tree for b in t)
        rest.sort(key=d)
        t = rest.pop(0)
        new = router.route(net, tree, t)
        if new is None:
            return False
        router.c.shapes.extend(new)
        tree += new + t
    return True
