# ============================================================================
# nand2_same_row.py  NAND2 columns with both gate contacts low
# ============================================================================

# Both contacts sit in the low row, so their pads face each other across
# the middle gap, which is drawn at the 330 nm that poly.2 then needs.
islands = [
  [('g', 270, 'Y', 'VPWR'), ('c', 'MNA', 'MPA', {'pad': 'low'}),
   ('g', 330, 'n1', 'Y', {'sides': ('p',)}),
   ('c', 'MNB', 'MPB', {'pad': 'low'}), ('g', 300, 'VGND', 'VPWR')],
]
breaks = []
