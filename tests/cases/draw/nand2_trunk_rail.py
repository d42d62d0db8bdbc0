# ============================================================================
# nand2_trunk_rail.py  NAND2 columns with a trunk too close to VPWR
# ============================================================================

islands = [
  [('g', 270, 'Y', 'VPWR'), ('c', 'MNA', 'MPA', {'pad': 'low'}),
   ('g', 330, 'n1', 'Y', {'sides': ('p',)}),
   ('c', 'MNB', 'MPB', {'pad': 'high'}), ('g', 300, 'VGND', 'VPWR')],
]
breaks = []

# The trunk's top edge lies 135 nm under the VPWR rail, 5 nm inside met1.2.
def post(cell):
    cell.trunk('Y', 'metal1', 2275)
