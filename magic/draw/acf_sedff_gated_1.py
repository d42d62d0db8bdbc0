# ============================================================================
# acf_sedff_gated_1.py  Columns, gaps and pads of acf_sedff_gated_1
# ============================================================================

# Each gap is ('g', width nm, N node, P node, options) and each column is
# ('c', NMOS, PMOS, options), both named as in the CDL. A gap whose other
# side is an internal series node takes a contact on one side only.

NO_CONTACT = {'no_contact': 1}
N_CONTACT = {'sides': ('n',)}
P_CONTACT = {'sides': ('p',)}
islands = [
  [('g',390,'enb','enb'), ('c','MNEB','MPEB',{'pad':'low'}), ('g',330,'VGND','VPWR'),
   ('c','MNNA0','MPNA0',{'pad':'high'}), ('g',390,'nna','gclkb')],
  [('g',390,'gclkb','gclkb'), ('c','MNNA1','MPNA1',{'pad':'middle'}), ('g',530,'nna','VPWR'),
   ('c','MNLK','MPLU0'), ('g',530,'en','plu',N_CONTACT),
   ('c','MNLD1','MPLU1',{'pad':'middle'}), ('g',530,'nld','en',P_CONTACT),
   ('c','MNLD0','MPLK',{'pad':'high'}), ('g',330,'VGND','VPWR'),
   ('c','MNGC','MPGC',{'pad':'low'}), ('g',390,'gclk','gclk')],
  [('g',390,'clkn','clkn'), ('c','MNCK0','MPCK0',{'pad':'low'}), ('g',530,'VGND','VPWR'),
   ('c','MNCK1','MPCK1',{'pad':'high'}), ('g',390,'clkp','clkp')],
  [('g',390,'hold','VPWR'), ('c','MNHO0','MPHO0',{'pad':'low'}), ('g',330,'VGND','pho',N_CONTACT),
   ('c','MNHO1','MPHO1',{'pad':'high'}), ('g',390,'hold','hold')],
  [('g',390,'sceb','sceb'), ('c','MNSE','MPSE',{'pad':'low'}), ('g',330,'VGND','VPWR'),
   ('c','MNMD0','MPMD0',{'pad':'high'}), ('g',330,'nmd','pmd',NO_CONTACT), ('c','MNMD1','MPMD1'),
   ('g',530,'b','b'), ('c','MNMS1','MPMS1'), ('g',530,'nms','pms',NO_CONTACT),
   ('c','MNMS0','MPMS0',{'pad':'high'}), ('g',690,'VGND','VPWR'),
   ('c','MNMC0','MPMC0'), ('g',530,'nmc','pmc',NO_CONTACT),
   ('c','MNMC1','MPMC1',{'pad':'high'}), ('g',530,'m0','m0'), ('c','MNMF0','MPMF0',{'pad':'high'}),
   ('g',530,'nmf','pmf',NO_CONTACT), ('c','MNMF1','MPMF1'), ('g',530,'VGND','VPWR'),
   ('c','MNMI','MPMI',{'pad':'low'}), ('g',390,'m1','m1')],
  [('g',390,'Q','Q',{'wide':1}), ('c','MNQ','MPQ',{'pad':'middle'}), ('g',690,'VGND','VPWR'),
   ('c','MNSC0','MPSC0'), ('g',530,'nsc','psc',NO_CONTACT), ('c','MNSC1','MPSC1',{'pad':'high'}),
   ('g',530,'s0','s0'), ('c','MNSF0','MPSF0',{'pad':'high'}), ('g',530,'nsf','psf',NO_CONTACT),
   ('c','MNSF1','MPSF1'), ('g',530,'VGND','VPWR'), ('c','MNSI','MPSI',{'pad':'low'}), ('g',390,'s1','s1')],
]
breaks = [400, 270, 270, 460, 270]

# Q takes its pad on the lowest free track, because clkp reaches the slave
# under the Q column and found no route past a pad in its default place.
PAD_TRACK = {'Q': 510}

def post(cell):
    cell.pin_pads({}, PAD_TRACK)
