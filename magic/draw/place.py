# ============================================================================
# place.py  Column placement of a cell from its CDL
# ============================================================================

from collections import defaultdict

def read_cdl(path):
    devices = {}
    for line in open(path):
        if line.startswith('M'):
            fields = line.split()
            devices[fields[0]] = dict(name=fields[0], drain=fields[1], gate=fields[2], source=fields[3],
                                      type='n' if 'nfet' in fields[5] else 'p',
                                      width=float(fields[6].split('=')[1]))
    return devices

NDIFF_BOTTOM, NDIFF_TOP = 235, 655
PDIFF_BOTTOM, PDIFF_TOP = 2065, 2485
RAILS = {'VGND', 'VPWR'}

# Gate contacts by the bottom of their licon. Any height from 845 to 1445
# keeps licon.14 to both diffusions of 0.42 um devices and lets the npc
# that Magic grows around the contact merge with the full-width npc strip.
HEIGHTS = {'low': 845, 'middle': 1075, 'high': 1440}
LOWEST_CONTACT, HIGHEST_CONTACT = 845, 1445

# Diffusion beyond the gate of a wider device (poly.7)
OVERHANG = 250

# Routing grid of the block, in the cell's own coordinates
SIGNAL_PINS = ('CLK', 'D', 'DE', 'SCD', 'SCE', 'Q')
MET1_TRACK_OFFSET, MET1_TRACK_PITCH = 170, 340
MET2_TRACK_OFFSET, MET2_TRACK_PITCH = 230, 460

def contact_bottom(height):
    y = HEIGHTS.get(height, height)
    if not isinstance(y, int) or not LOWEST_CONTACT <= y <= HIGHEST_CONTACT or y % 5:
        raise SystemExit(f"gate contact height {height!r}: give low, middle, high or a multiple of 5 nm "
                         f"from {LOWEST_CONTACT} to {HIGHEST_CONTACT}")
    return y

class Cell:
    def __init__(self, cdl, islands, breaks):
        self.devices = read_cdl(cdl)
        self.shapes = []
        self.owner = None
        self.terminals = defaultdict(list)
        self.used = set()
        x = 135
        self.columns = []; self.gaps = []
        for k, island in enumerate(islands):
            if k: x += breaks[k-1]
            for j, entry in enumerate(island):
                if entry[0] == 'g':
                    _, width, n_net, p_net, *rest = entry
                    self.gaps.append(dict(x0=x, x1=x+width, n_net=n_net, p_net=p_net, options=rest[0] if rest else {},
                                          island=k, first=(j == 0), last=(j == len(island)-1)))
                    x += width
                else:
                    _, n_name, p_name, *rest = entry
                    self.columns.append(dict(x=x, n=self.devices[n_name], p=self.devices[p_name],
                                             options=rest[0] if rest else {}, island=k, left=self.gaps[-1]))
                    self.used |= {n_name, p_name}
                    x += 150
        for c in self.columns:
            i = self.gaps.index(c['left']); c['right'] = self.gaps[i+1]
        missing = set(self.devices) - self.used
        if missing: raise SystemExit(f"devices not placed: {sorted(missing)}")
        for c in self.columns:
            for side in ('n', 'p'):
                d = c[side]
                a, b = c['left'][side+'_net'], c['right'][side+'_net']
                if {a, b} != {d['drain'], d['source']}:
                    raise SystemExit(f"{d['name']}: terminals {d['drain']},{d['source']} but gaps {a},{b}")
        self.width = int(-(-(x + 135) // 460) * 460)
        self.draw()

    # Every shape carries the column, gap or island that it belongs to, so
    # that gaps.py can tell which shapes move when a gap is narrowed.
    def rectangle(self, layer, x0, y0, x1, y1, net=None):
        self.shapes.append([layer, min(x0,x1), min(y0,y1), max(x0,x1), max(y0,y1), net, self.owner])

    def draw(self):
        rectangle = self.rectangle; width = self.width
        for g in self.gaps:
            if g['first']: cx = g['x0'] + 125
            elif g['last']: cx = g['x1'] - 125
            else: cx = (g['x0'] + g['x1']) // 2
            g['cx'] = cx + g['options'].get('dx', 0)

        # diffusion islands, and the taller diffusion of wider devices
        for k in sorted(set(g['island'] for g in self.gaps)):
            gs = [g for g in self.gaps if g['island'] == k]
            self.owner = ('island', k)
            rectangle('ndiff', gs[0]['x0'], NDIFF_BOTTOM, gs[-1]['x1'], NDIFF_TOP)
            rectangle('pdiff', gs[0]['x0'], PDIFF_BOTTOM, gs[-1]['x1'], PDIFF_TOP)
        for i, c in enumerate(self.columns):
            self.owner = ('column', i)
            for side in ('n', 'p'):
                d = c[side]
                if d['width'] > 0.42:
                    left, right = c['left'], c['right']
                    x0 = left['x0'] if left['first'] else (left['cx'] - 125 if left['options'].get('wide') else c['x'] - OVERHANG)
                    x1 = right['x1'] if right['last'] else (right['cx'] + 125 if right['options'].get('wide') else c['x'] + 150 + OVERHANG)
                    if side == 'n': rectangle('ndiff', x0, NDIFF_BOTTOM, x1, NDIFF_BOTTOM + int(round(d['width']*1000)))
                    else: rectangle('pdiff', x0, PDIFF_TOP - int(round(d['width']*1000)), x1, PDIFF_TOP)

        # gates and their contacts
        for i, c in enumerate(self.columns):
            self.owner = ('column', i)
            x = c['x']; options = c['options']
            n_gate, p_gate = c['n']['gate'], c['p']['gate']
            if n_gate == p_gate:
                rectangle('poly', x, 105, x+150, 2615, n_gate)
                if options.get('pad', 'low') != 'none':
                    self.pad(c, options.get('pad', 'low'), n_gate, options.get('dx', 0))
            else:
                n_bottom = contact_bottom(options.get('npad', 'low'))
                p_bottom = contact_bottom(options.get('ppad', 'high'))
                if p_bottom - n_bottom < 170 + 160 + 210:
                    raise SystemExit(f"{c['n']['name']}/{c['p']['name']}: the split gate's contacts are "
                                     f"{p_bottom - n_bottom} nm apart, under the 540 nm that poly.2 needs")
                rectangle('poly', x, 105, x+150, n_bottom + 250, n_gate)
                rectangle('poly', x, p_bottom - 80, x+150, 2615, p_gate)
                self.pad(c, n_bottom, n_gate, options.get('ndx', 0))
                self.pad(c, p_bottom, p_gate, options.get('pdx', 0))

        # diffusion contacts
        for j, g in enumerate(self.gaps):
            self.owner = ('gap', j)
            options = g['options']; cx = g['cx']
            if options.get('no_contact'): continue
            wide = options.get('wide')
            strap = g['n_net'] == g['p_net'] and g['n_net'] not in RAILS and not options.get('no_strap')
            for side in options.get('sides', ('n', 'p')):
                net = g[side+'_net']
                if side == 'n':
                    if net == 'VGND':
                        ys = [(295, 465)] + ([(615, 785)] if wide else [])
                        for y0, y1 in ys: rectangle('ndiffc', cx-85, y0, cx+85, y1)
                        rectangle('locali', cx-85, -85, cx+85, ys[-1][1]+80, 'VGND')
                    else:
                        ys = [(335, 505)]
                        for y0, y1 in ys: rectangle('ndiffc', cx-85, y0, cx+85, y1)
                        r = (cx-85, 255, cx+85, ys[-1][1]+80)
                        self.n_contact_top = ys[-1][1]+80
                        rectangle('locali', *r, net); self.terminals[net].append(('locali', r))
                else:
                    if net == 'VPWR':
                        ys = [(2255, 2425)] + ([(1545, 1715), (1905, 2075)] if wide else [])
                        for y0, y1 in ys: rectangle('pdiffc', cx-85, y0, cx+85, y1)
                        rectangle('locali', cx-85, min(y for y, _ in ys)-80, cx+85, 2805, 'VPWR')
                    else:
                        ys = [(2215, 2385)] + ([(1875, 2045)] if wide else [])
                        for y0, y1 in ys: rectangle('pdiffc', cx-85, y0, cx+85, y1)
                        r = (cx-85, min(y for y, _ in ys)-80, cx+85, 2465)
                        if strap:
                            r = (cx-85, 255, cx+85, 2465)
                            self.terminals[net] = [t for t in self.terminals[net] if t[1] != (cx-85, 255, cx+85, self.n_contact_top)]
                        rectangle('locali', *r, net); self.terminals[net].append(('locali', r))

        # rails, wells
        self.owner = ('cell', 0)
        rectangle('locali', 0, -85, width, 85, 'VGND'); rectangle('locali', 0, 2635, width, 2805, 'VPWR')
        rectangle('metal1', 0, -240, width, 240, 'VGND'); rectangle('metal1', 0, 2480, width, 2960, 'VPWR')
        for k in range(width // 460):
            c = 230 + 460*k
            rectangle('viali', c-85, -85, c+85, 85, 'VGND'); rectangle('viali', c-85, 2635, c+85, 2805, 'VPWR')
        rectangle('nwell', -190, 1305, width+190, 2910)
        rectangle('pwell', 0, -85, width, 785)

    # A pad moved sideways by dx keeps a poly jog back to its gate, so that a
    # contact can sit over a neighbouring gap and leave a track free.
    def pad(self, column, row, net, dx):
        xc = column['x'] + 75; x = xc + dx
        y0 = contact_bottom(row); y1 = y0 + 170
        rectangle = self.rectangle
        rectangle('poly', x-135, y0-80, x+135, y1+80, net)
        rectangle('poly', min(x, xc)-75, y0-80, max(x, xc)+75, y1+80, net)
        rectangle('polycont', x-85, y0, x+85, y1, net)
        r = (x-85, y0-80, x+85, y1+80)
        rectangle('locali', *r, net); self.terminals[net].append(('locali', r))
        column.setdefault('pads', {})[row] = (x, net)

    # A trunk is a wire that the designer gives a net on one track, from its
    # leftmost terminal to its rightmost unless the ends are given, so that
    # the router only has to reach it from each terminal.
    def trunk(self, net, layer, y, x0=None, x1=None):
        half = 85 if layer == 'locali' else 70
        centres = [(t[1][0] + t[1][2]) // 2 for t in self.terminals[net]]
        x0 = min(centres) if x0 is None else x0
        x1 = max(centres) if x1 is None else x1
        r = (x0 - half, y - half, x1 + half, y + half)
        self.owner = ('trunk', net)
        self.rectangle(layer, *r, net); self.terminals[net].append((layer, r))

    # The cell's own met1 can cross over its input contacts and leave a block
    # router no legal mcon, so every signal pin gets an mcon and a met1 pad
    # before the cell is routed, and the cell's wires keep 0.14 um from it.
    # Each pad holds the met1 of a via1 (0.32 um by 0.26 um) on a met1 track
    # and the nearest met2 track, which stay tracks in every flip because the
    # cell is 8 tracks high and a whole number of sites wide. terminal picks
    # another contact of a pin, and track another met1 track, with the li1
    # stretched to reach it.
    def pin_pads(self, terminal, track):
        self.pin_shapes = {}; self.pad_terminal = {}
        self.owner = ('pin', 0)
        for pin in [pin for pin in SIGNAL_PINS if pin in self.terminals]:
            self.pad_terminal[pin] = terminal.get(pin, 0)
            _, (x0, y0, x1, y1) = self.terminals[pin][self.pad_terminal[pin]]
            x = (x0 + x1) // 2
            if pin in track:
                y = track[pin]
                y0, y1 = min(y0, y - 85), max(y1, y + 85)
                self.rectangle('locali', x0, y0, x1, y1, pin)
            else:
                tracks = [MET1_TRACK_OFFSET + MET1_TRACK_PITCH * k for k in range(8)]
                tracks = [y for y in tracks if y0 + 85 <= y <= y1 - 85]
                y = min(tracks, key=lambda t: abs(t - (y0 + y1) / 2))
            column = MET2_TRACK_OFFSET + MET2_TRACK_PITCH * round((x - MET2_TRACK_OFFSET) / MET2_TRACK_PITCH)
            pad = (min(x - 145, column - 160), y - 130, max(x + 145, column + 160), y + 130)
            self.rectangle('viali', x - 85, y - 85, x + 85, y + 85, pin)
            self.rectangle('metal1', *pad, pin)
            self.pin_shapes[pin] = ('metal1', pad)
