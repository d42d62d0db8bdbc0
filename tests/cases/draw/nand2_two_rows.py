# ============================================================================
# nand2_two_rows.py  NAND2 columns with gate contacts in two rows
# ============================================================================

# B takes the high row, so the middle gap keeps 50 nm over the 280 nm
# that licon.11 needs with a contact in it.
islands = [
  [('g', 270, 'Y', 'VPWR'), ('c', 'MNA', 'MPA', {'pad': 'low'}),
   ('g', 330, 'n1', 'Y', {'sides': ('p',)}),
   ('c', 'MNB', 'MPB', {'pad': 'high'}), ('g', 300, 'VGND', 'VPWR')],
]
breaks = []
