# ============================================================================
# gaps.py  Slack of every diffusion gap against its rule minimum
# ============================================================================

import sys, os, importlib
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from place import Cell, OVERHANG

# Spacing rules between shapes on either side of a gap, as (layer, layer,
# spacing, name). Shapes are boxes, so a corner counts as an edge, as in
# Magic's checks. Shapes of one net on one layer may touch, as the poly of
# two gates joined over the gap between them.
RULES = [
    ('poly',     'poly',     210, 'poly.2'),
    ('locali',   'locali',   170, 'li.3'),
    ('polycont', 'polycont', 170, 'licon.2'),
    ('polycont', 'ndiff',    190, 'licon.14'),
    ('polycont', 'pdiff',    190, 'licon.14'),
    ('polycont', 'ndiffc',   190, 'licon.14'),
    ('polycont', 'pdiffc',   190, 'licon.14'),
    ('ndiffc',   'poly',      55, 'licon.11'),
    ('pdiffc',   'poly',      55, 'licon.11'),
    ('ndiff',    'poly',      75, 'poly.4'),
    ('pdiff',    'poly',      75, 'poly.4'),
]

def separation(a, b):
    """x and y distance between two boxes, negative where they overlap"""
    return max(a[1] - b[3], b[1] - a[3]), max(a[2] - b[4], b[2] - a[4])

def room(left, right, rate):
    """how far a gap can narrow before a shape of right comes too close to
    one of left, when right moves by rate times the narrowing; with the rule"""
    best = (float('inf'), None)
    for a in left:
        for b in right:
            for la, lb, spacing, name in RULES:
                if {a[0], b[0]} != {la, lb}: continue
                if a[0] == b[0] and a[5] is not None and a[5] == b[5]: continue
                dx, dy = separation(a, b)
                if dy >= spacing: continue
                shrink = (dx - spacing) / rate
                if shrink < best[0]: best = (shrink, name)
    return best

def minimum(cell, j):
    """the narrowest width of gap j that keeps every rule, and the rule that
    sets it"""
    g = cell.gaps[j]; width = g['x1'] - g['x0']
    mine = [s for s in cell.shapes if s[6:] == [('gap', j)]]
    columns = [i for i, c in enumerate(cell.columns) if c['left'] is g or c['right'] is g]
    left = [i for i in columns if cell.columns[i]['right'] is g]
    right = [i for i in columns if cell.columns[i]['left'] is g]
    shapes = lambda i: [s for s in cell.shapes if s[6:] == [('column', i)]]
    limits = []
    if left and right:
        a, b = shapes(left[0]), shapes(right[0])
        limits.append(room(a, b, 1.0))
        if mine:
            limits.append(room(a, mine, 0.5))
            limits.append(room(mine, b, 0.5))
        base = 280 if mine else 210
        limits.append((width - base, 'licon.11' if mine else 'poly.2'))
    else:
        # an island's end, where the contact stays with the diffusion's edge
        column = shapes((left or right)[0])
        if mine:
            limits.append(room(column, mine, 1.0) if left else room(mine, column, 1.0))
        limits.append((width - (125 + 85 + 55 if mine else OVERHANG), 'licon.11' if mine else 'poly.7'))
    shrink, rule = min(limits, key=lambda limit: limit[0])
    return int(round(width - shrink)), rule

def routes(cell, j, routed):
    """the routed nets over gap j by layer, starred where a piece of the
    net lies wholly inside the gap, as a wire down to a contact does"""
    g = cell.gaps[j]
    used = {}
    for s in routed:
        if s[0] not in ('locali', 'metal1', 'viali') or s[1] >= g['x1'] or s[3] <= g['x0']: continue
        nets = used.setdefault({'locali': 'li1', 'metal1': 'met1', 'viali': 'mcon'}[s[0]], {})
        nets[s[5]] = nets.get(s[5], False) or (s[1] >= g['x0'] and s[3] <= g['x1'])
    return {layer: sorted(net + '*' * inside for net, inside in nets.items()) for layer, nets in used.items()}

def report(cell, routed=()):
    lines = ['%-4s %-6s %-13s %6s %8s %-9s %6s  %s' % ('gap', 'island', 'nets n/p', 'width', 'minimum', 'rule', 'slack', 'routes')]
    total = 0
    for j, g in enumerate(cell.gaps):
        width = g['x1'] - g['x0']
        least, rule = minimum(cell, j)
        total += width - least
        used = routes(cell, j, routed)
        text = ' '.join('%s %s' % (layer, ','.join(used[layer])) for layer in ('li1', 'mcon', 'met1') if layer in used)
        lines.append('%-4d %-6d %-13s %6d %8d %-9s %6d  %s' % (j, g['island'], g['n_net'] + '/' + g['p_net'], width, least, rule, width - least, text or '-'))
    lines.append('slack in all: %d nm; width %d nm, %d sites' % (total, cell.width, cell.width // 460))
    return '\n'.join(lines)

if __name__ == '__main__':
    if len(sys.argv) != 3:
        raise SystemExit('usage: gaps.py COLUMNS.py CELL.cdl')
    sys.path.insert(0, os.path.dirname(os.path.abspath(sys.argv[1])))
    spec = importlib.import_module(os.path.splitext(os.path.basename(sys.argv[1]))[0])
    cell = Cell(sys.argv[2], spec.islands, spec.breaks)
    print(report(cell))
