magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 222 582
<< pwell >>
rect 75 -10 109 12
<< locali >>
rect 0 527 75 561
rect 109 527 184 561
rect 0 -17 75 17
rect 109 -17 184 17
rect 29 200 63 340
rect 121 200 155 340
<< viali >>
rect 75 527 109 561
rect 75 -17 109 17
<< metal1 >>
rect 0 561 184 592
rect 0 527 75 561
rect 109 527 184 561
rect 0 496 184 527
rect 0 17 184 48
rect 0 -17 75 17
rect 109 -17 184 17
rect 0 -48 184 -17
<< labels >>
flabel locali s 29 250 63 290 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 75 -10 109 12 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 75 400 109 440 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 496 184 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
