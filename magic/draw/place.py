# ============================================================================
# place.py  Column placement of a cell from its CDL
# ============================================================================

from collections import defaultdict

def read_cdl(path):
    devs = {}
    for line in open(path):
        if line.startswith('M'):
            f = line.split()
            devs[f[0]] = dict(name=f[0], d=f[1], g=f[2], s=f[3], t='n' if 'nfet' in f[5] else 'p',
                              w=float(f[6].split('=')[1]))
    return devs

NB, NT = 235, 655
PB, PT = 2065, 2485
ROWS = {'PL': (845, 1015), 'PH': (1440, 1610), 'PM': (1075, 1245)}
RAILS = {'VGND', 'VPWR'}

class Cell:
    def __init__(self, cdl, islands, breaks):
        self.devs = read_cdl(cdl)
        self.shapes = []
        self.terms = defaultdict(list)
        self.used = set()
        x = 135
        self.cols = []; self.gaps = []
        for k, isl in enumerate(islands):
            if k: x += breaks[k-1]
            for j, tok in enumerate(isl):
                if tok[0] == 'g':
                    _, w, nn, pn, *rest = tok
                    self.gaps.append(dict(x0=x, x1=x+w, nn=nn, pn=pn, o=rest[0] if rest else {}, isl=k,
                                          first=(j == 0), last=(j == len(isl)-1)))
                    x += w
                else:
                    _, nd, pd, *rest = tok
                    self.cols.append(dict(x=x, n=self.devs[nd], p=self.devs[pd], o=rest[0] if rest else {}, isl=k,
                                          left=self.gaps[-1]))
                    self.used |= {nd, pd}
                    x += 150
                    self.cols[-1]['right'] = None
            # link right gaps
        for c in self.cols:
            i = self.gaps.index(c['left']); c['right'] = self.gaps[i+1]
        missing = set(self.devs) - self.used
        if missing: raise SystemExit(f"devices not placed: {sorted(missing)}")
        for c in self.cols:
            for side in ('n', 'p'):
                d = c[side]
                a, b = c['left'][side+'n'], c['right'][side+'n']
                if {a, b} != {d['d'], d['s']}:
                    raise SystemExit(f"{d['name']}: terminals {d['d']},{d['s']} but gaps {a},{b}")
        self.W = int(-(-(x + 135) // 460) * 460)
        self.draw()

    def R(self, layer, x0, y0, x1, y1, net=None):
        self.shapes.append([layer, min(x0,x1), min(y0,y1), max(x0,x1), max(y0,y1), net])

    def draw(self):
        R = self.R; W = self.W
        for g in self.gaps:
            if g['first']: cx = g['x0'] + 125
            elif g['last']: cx = g['x1'] - 125
            else: cx = (g['x0'] + g['x1']) // 2
            g['cx'] = cx + g['o'].get('dx', 0)
        isls = sorted(set(g['isl'] for g in self.gaps))
        for k in isls:
            gs = [g for g in self.gaps if g['isl'] == k]
            R('ndiff', gs[0]['x0'], NB, gs[-1]['x1'], NT)
            R('pdiff', gs[0]['x0'], PB, gs[-1]['x1'], PT)
        for c in self.cols:
            for side in ('n', 'p'):
                d = c[side]
                if d['w'] > 0.42:
                    x0 = c['left']['x0']; x1 = c['right']['x1']
                    if not c['left']['first']: x0 = max(c['left']['cx'] - 125, c['x'] - 290)
                    if not c['right']['last']: x1 = min(c['right']['cx'] + 125, c['x'] + 150 + 290)
                    if side == 'n': R('ndiff', x0, NB, x1, NB + int(round(d['w']*1000)))
                    else: R('pdiff', x0, PT - int(round(d['w']*1000)), x1, PT)
        for c in self.cols:
            x = c['x']; o = c['o']
            gn, gp = c['n']['g'], c['p']['g']
            if gn == gp:
                R('poly', x, 105, x+150, 2615)
                if o.get('pad', 'PL') != 'none':
                    self.pad(c, o.get('pad', 'PL'), gn, o.get('dx', 0))
            else:
                R('poly', x, 105, x+150, 1095)
                R('poly', x, 1360, x+150, 2615)
                self.pad(c, 'PL', gn, o.get('ndx', 0))
                self.pad(c, 'PH', gp, o.get('pdx', 0))
        for g in self.gaps:
            o = g['o']
            if g['first']: cx = g['x0'] + 125
            elif g['last']: cx = g['x1'] - 125
            else: cx = (g['x0'] + g['x1']) // 2
            cx += o.get('dx', 0); g['cx'] = cx
            if o.get('unc'): continue
            wide = o.get('wide')
            strap = g['nn'] == g['pn'] and g['nn'] not in RAILS
            for side in ('n', 'p'):
                net = g[side+'n']
                if side == 'n':
                    if net == 'VGND':
                        ys = [(295, 465)] + ([(615, 785)] if wide else [])
                        for y0, y1 in ys: R('ndiffc', cx-85, y0, cx+85, y1)
                        R('locali', cx-85, -85, cx+85, ys[-1][1]+80, 'VGND')
                    else:
                        ys = [(335, 505)]
                        for y0, y1 in ys: R('ndiffc', cx-85, y0, cx+85, y1)
                        r = (cx-85, 255, cx+85, ys[-1][1]+80)
                        self.nlast = ys[-1][1]+80
                        R('locali', *r, net); self.terms[net].append(('li', r))
                else:
                    if net == 'VPWR':
                        ys = [(2255, 2425)] + ([(1545, 1715), (1905, 2075)] if wide else [])
                        for y0, y1 in ys: R('pdiffc', cx-85, y0, cx+85, y1)
                        R('locali', cx-85, min(y for y, _ in ys)-80, cx+85, 2805, 'VPWR')
                    else:
                        ys = [(2215, 2385)] + ([(1545, 1715)] if wide else [])
                        for y0, y1 in ys: R('pdiffc', cx-85, y0, cx+85, y1)
                        r = (cx-85, min(y for y, _ in ys)-80, cx+85, 2465)
                        if strap:
                            r = (cx-85, 255, cx+85, 2465)
                            self.terms[net] = [t for t in self.terms[net] if t[1] != (cx-85, 255, cx+85, self.nlast)]
                        R('locali', *r, net); self.terms[net].append(('li', r))
        R('locali', 0, -85, W, 85, 'VGND'); R('locali', 0, 2635, W, 2805, 'VPWR')
        R('metal1', 0, -240, W, 240, 'VGND'); R('metal1', 0, 2480, W, 2960, 'VPWR')
        for k in range(W // 460):
            c = 230 + 460*k
            R('viali', c-85, -85, c+85, 85, 'VGND'); R('viali', c-85, 2635, c+85, 2805, 'VPWR')
        R('nwell', -190, 1305, W+190, 2910)
        R('pwell', 0, -85, W, 785)

    def pad(self, c, row, net, dx):
        xc = c['x'] + 75; x = xc + dx
        y0, y1 = ROWS[row]
        R = self.R
        R('poly', x-135, y0-80, x+135, y1+80)
        R('poly', min(x, xc)-75, y0-80, max(x, xc)+75, y1+80)
        R('polycont', x-85, y0, x+85, y1)
        r = (x-85, y0-80, x+85, y1+80)
        R('locali', *r, net); self.terms[net].append(('li', r))
        c.setdefault('pads', {})[row] = (x, net)
