# ============================================================================
# pins_same_track.py  Two pin pads that meet on one met1 track
# ============================================================================

# Both gate contacts sit low, so both pads take the 0.85 um track, and each
# reaches out to its nearest met2 track until the two overlap.
islands = [
  [('g', 270, 'Y', 'Y'), ('c', 'MND', 'MPD', {'pad': 'low'}), ('g', 330, 'VGND', 'VPWR'),
   ('c', 'MNE', 'MPE', {'pad': 'low'}), ('g', 270, 'Z', 'Z')],
]
breaks = []

def post(cell):
    cell.pin_pads({}, {})
