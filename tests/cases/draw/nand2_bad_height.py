# ============================================================================
# nand2_bad_height.py  NAND2 columns with a contact over the p diffusion
# ============================================================================

islands = [
  [('g', 270, 'Y', 'VPWR'), ('c', 'MNA', 'MPA', {'pad': 2000}),
   ('g', 330, 'n1', 'Y', {'sides': ('p',)}),
   ('c', 'MNB', 'MPB', {'pad': 'high'}), ('g', 300, 'VGND', 'VPWR')],
]
breaks = []
