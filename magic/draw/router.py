# ============================================================================
# router.py  Grid maze router for li1 and met1
# ============================================================================

import numpy as np

GRID_PITCH     = 10
LAYERS         = ['locali', 'metal1']
HALF_WIDTH     = {'locali': 85, 'metal1': 70}                # half width of a wire
SPACING        = {'locali': 170, 'metal1': 140, 'viali': 190}  # spacing to other nets
VIA_HALF_SIZE  = {'locali': (85, 85), 'metal1': (145, 115)}  # footprint of an mcon on each layer
EDGE_CLEARANCE = {'locali': 85, 'metal1': 70}                # half spacing kept from the side edges
STEP           = {"locali": (1.5, 1.0), "metal1": (1.0, 3.0)}
VIA_COST       = 40
TURN           = 8

class Router:
    def __init__(self, cell):
        self.cell = cell
        self.width = cell.width
        self.nx = self.width // GRID_PITCH + 1
        self.y0 = -300; self.y1 = 3020
        self.ny = (self.y1 - self.y0) // GRID_PITCH + 1

    def shapes(self, layer):
        return [s for s in self.cell.shapes if s[0] == layer]

    def stamp(self, mask, shape, layer, hx, hy):
        """marks the centre points whose wire of half size hx, hy would break spacing to shape"""
        x0 = shape[1] - SPACING[layer] - hx; x1 = shape[3] + SPACING[layer] + hx
        y0 = shape[2] - SPACING[layer] - hy; y1 = shape[4] + SPACING[layer] + hy
        ix0 = max(0, int(np.floor(x0 / GRID_PITCH)) + 1); ix1 = min(self.nx, int(np.ceil(x1 / GRID_PITCH)))
        iy0 = max(0, int(np.floor((y0 - self.y0) / GRID_PITCH)) + 1); iy1 = min(self.ny, int(np.ceil((y1 - self.y0) / GRID_PITCH)))
        if ix0 < ix1 and iy0 < iy1: mask[ix0:ix1, iy0:iy1] = 1

    def blocked(self, layer, net, half_size):
        b = np.zeros((self.nx, self.ny), dtype=bool)
        hx, hy = (half_size, half_size) if not isinstance(half_size, tuple) else half_size
        for s in self.shapes(layer):
            if s[5] != net: self.stamp(b, s, layer, hx, hy)
        edge = EDGE_CLEARANCE[layer] + hx
        b[:int(np.ceil(edge / GRID_PITCH)), :] = True
        b[self.nx - int(np.ceil(edge / GRID_PITCH)):, :] = True
        return b

    def near_contacts(self):
        """marks the centre points whose mcon would break mcon spacing to a drawn one"""
        m = np.zeros((self.nx, self.ny), dtype=bool)
        reach = SPACING['viali'] + 85
        for s in self.shapes('viali'):
            ix0 = max(0, int(np.floor((s[1] - reach) / GRID_PITCH)) + 1); ix1 = min(self.nx, int(np.ceil((s[3] + reach) / GRID_PITCH)))
            iy0 = max(0, int(np.floor((s[2] - reach - self.y0) / GRID_PITCH)) + 1); iy1 = min(self.ny, int(np.ceil((s[4] + reach - self.y0) / GRID_PITCH)))
            if ix0 < ix1 and iy0 < iy1: m[ix0:ix1, iy0:iy1] = True
        return m

    def inside(self, layer, shapes):
        # points whose wire square lies wholly inside a shape, so that joins leave no slivers
        m = np.zeros((self.nx, self.ny), dtype=bool)
        h = HALF_WIDTH[layer]
        for s in shapes:
            if s[0] != layer: continue
            ix0 = int(np.ceil((s[1] + h) / GRID_PITCH)); ix1 = int(np.floor((s[3] - h) / GRID_PITCH)) + 1
            iy0 = int(np.ceil((s[2] + h - self.y0) / GRID_PITCH)); iy1 = int(np.floor((s[4] - h - self.y0) / GRID_PITCH)) + 1
            if ix0 < ix1 and iy0 < iy1: m[max(0,ix0):ix1, max(0,iy0):iy1] = True
        return m

    def to_shapes(self, net, path):
        out = []
        pts = [(p[0], p[1]*GRID_PITCH, p[2]*GRID_PITCH + self.y0) for p in path]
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
                l = LAYERS[seg[0][0]]; x, y = seg[0][1], seg[0][2]; h = HALF_WIDTH[l]
                out.append([l, x-h, y-h, x+h, y+h, net]); return
            l = LAYERS[seg[0][0]]; h = HALF_WIDTH[l]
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
