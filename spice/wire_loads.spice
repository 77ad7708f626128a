* estimated wire loads of the core, dropped once the core is drawn and extracted
* plain capacitors because these stand for routing, not for designed parts

.subckt filter_wires vss n1p n1n n2p n2n vbp vbpc vbnc vbn
* integrating nodes, about 60 um of metal 2 each
cn1p n1p vss 12f
cn1n n1n vss 12f
cn2p n2p vss 10f
cn2n n2n vss 10f

* output pins to the load
coutp n1p vss 5f
coutn n1n vss 5f

* bias lines across eight slices
cvbp vbp vss 40f
cvbpc vbpc vss 30f
cvbnc vbnc vss 30f
cvbn vbn vss 30f
.ends filter_wires

.subckt replica_wires vss outp outn slicep slicen inp inn
* integrating nodes, the chopper sits between slice and cap
coutp outp vss 10f
coutn outn vss 10f
cslicep slicep vss 4f
cslicen slicen vss 4f
cinp inp vss 4f
cinn inn vss 4f
.ends replica_wires
