# ============================================================================
# acf_sedff_recirc_1.py  Columns, gaps, pads and trunks of acf_sedff_recirc_1
# ============================================================================

# Each gap is ('g', width nm, N node, P node, options) and each column is
# ('c', NMOS, PMOS, options), both named as in the CDL. Gaps start at their
# rule minimum (magic/draw/gaps.py), and a gap whose two sides are one net
# holds a straight li1 strap with the neighbouring pads moved away from it.

NO_CONTACT = {'no_contact': 1}
islands = [
  # scan mux and enable mux
  [('g',270,'sceb','sceb'), ('c','MNSE','MPSE',{'pad':'low','dx':240}), ('g',330,'VGND','VPWR'),
   ('c','MNSD0','MPSD0',{'ndx':-240,'pdx':-60}), ('g',330,'nsd','psd',NO_CONTACT),
   ('c','MNSD1','MPSD1',{'pad':'high','dx':-60}), ('g',410,'b','b'),
   ('c','MNSA','MPSA',{'ndx':60,'pdx':60}), ('g',530,'a','a',{'dx':60}),
   ('c','MNED1','MPED1',{'ndx':60,'pdx':60}), ('g',530,'ned','ped',NO_CONTACT),
   ('c','MNED0','MPED0',{'pad':'high','dx':60}), ('g',330,'VGND','VPWR'),
   ('c','MNEH0','MPEH0',{'pad':'high','dx':60}), ('g',390,'neh','peh',NO_CONTACT),
   ('c','MNEH1','MPEH1'), ('g',390,'a','a')],
  # enable inverter and output stage
  [('g',330,'deb','deb'), ('c','MNDE','MPDE',{'pad':'middle','dx':60}), ('g',330,'VGND','VPWR'),
   ('c','MNQ','MPQ',{'pad':'middle','dx':60}), ('g',270,'Q','Q',{'wide':1,'no_strap':1})],
  # slave and master latches
  [('g',330,'s1','s1'), ('c','MNSI','MPSI',{'pad':'high','dx':60}), ('g',450,'VGND','VPWR'),
   ('c','MNSC0','MPSC0',{'ndx':-60,'pdx':-60}), ('g',330,'nsc','psc',NO_CONTACT),
   ('c','MNSC1','MPSC1',{'pad':'low','dx':-60}), ('g',410,'s0','s0'),
   ('c','MNSF0','MPSF0',{'pad':'high','dx':60}), ('g',330,'nsf','psf',NO_CONTACT),
   ('c','MNSF1','MPSF1',{'ndx':220,'pdx':220}), ('g',290,'VGND','VPWR'),
   ('c','MNMC0','MPMC0',{'ndx':-220,'pdx':-220}), ('g',330,'nmc','pmc',NO_CONTACT),
   ('c','MNMC1','MPMC1',{'pad':'high','dx':-60}), ('g',410,'m0','m0'),
   ('c','MNMF0','MPMF0',{'pad':'low','dx':60}), ('g',330,'nmf','pmf',NO_CONTACT),
   ('c','MNMF1','MPMF1',{'ndx':60,'pdx':60}), ('g',450,'VGND','VPWR'),
   ('c','MNMI','MPMI',{'pad':'high','dx':-60}), ('g',330,'m1','m1')],
  # local clock buffer
  [('g',330,'clkn','clkn'), ('c','MNCK0','MPCK0',{'pad':'high','dx':60}), ('g',330,'VGND','VPWR'),
   ('c','MNCK1','MPCK1',{'pad':'low','dx':-60}), ('g',330,'clkp','clkp')],
]
breaks = [270, 270, 270]

# SF1 and MC0 share their clock gates, so one pad in the gap between them
# serves both, and SE shares SD0's n-side gate the same way. The DE pin
# takes its pad on the inverter, D a track above the enable mux, and Q the
# lowest track, because the trunks of b and s0 pass over the output stage.
PAD_TERMINAL = {'DE': 2}
PAD_TRACK = {'D': 1870, 'Q': 510}

# Trunks of the nets that cross the enable mux, where two select crossings
# leave no free track otherwise. deb crosses it on li1 through the gap after
# ED1, and a joins its two straps on the lowest track.
TRUNKS = [('sceb', 510), ('SCE', 1190), ('a', 510), ('DE', 930), ('b', 2210), ('s0', 1870)]

def post(cell):
    cell.pin_pads(PAD_TERMINAL, PAD_TRACK)
    for net, y in TRUNKS:
        cell.trunk(net, 'metal1', y)
