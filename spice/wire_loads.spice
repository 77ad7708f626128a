* estimated wire loads of the core, at its ports, used only while the core is schematic
* plain capacitors because these stand for routing, not for designed parts

.subckt core_wires vss n1p n1n n2p n2n repp repn topp topn vbp vbpc vbnc vbn
* integrating nodes, about 60 um of metal 2 each, and the output pins
cn1p n1p vss 17f
cn1n n1n vss 17f
cn2p n2p vss 10f
cn2n n2n vss 10f

* replica caps with the chopper and slice outputs between them
crepp repp vss 14f
crepn repn vss 14f

* top plates out to the comparator
ctopp topp vss 8f
ctopn topn vss 8f

* bias lines across eleven slices
cvbp vbp vss 40f
cvbpc vbpc vss 30f
cvbnc vbnc vss 30f
cvbn vbn vss 30f
.ends core_wires
