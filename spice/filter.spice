* second-order gm-c bandpass, node 1 (n1p, n1n) is the output
* every cmfb senses its node through s1* or s2*, which the level above joins to the node

.subckt filter vdd vss inp inn n1p n1n n2p n2n s1p s1n s2p s2n vbp vbpc vbnc vbn vcm vrst vrefp vrefn
* gm1, input to node 1
xgm1 vdd vss inp inn n1p n1n vbp vbpc vbnc vbn cm1 gm_slice
xcm1 vdd vss s1p s1n vcm cm1 vbp cmfb

* gm2, node 1 onto itself as the damping resistor
xgm2 vdd vss n1p n1n n1n n1p vbp vbpc vbnc vbn cm2 gm_slice
xcm2 vdd vss s1p s1n vcm cm2 vbp cmfb

* gm3, node 2 back to node 1, inverted
xgm3a vdd vss n2p n2n n1n n1p vbp vbpc vbnc vbn cm3a gm_slice
xcm3a vdd vss s1p s1n vcm cm3a vbp cmfb
xgm3b vdd vss n2p n2n n1n n1p vbp vbpc vbnc vbn cm3b gm_slice
xcm3b vdd vss s1p s1n vcm cm3b vbp cmfb
xgm3c vdd vss n2p n2n n1n n1p vbp vbpc vbnc vbn cm3c gm_slice
xcm3c vdd vss s1p s1n vcm cm3c vbp cmfb

* gm4, node 1 to node 2
xgm4a vdd vss n1p n1n n2p n2n vbp vbpc vbnc vbn cm4a gm_slice
xcm4a vdd vss s2p s2n vcm cm4a vbp cmfb
xgm4b vdd vss n1p n1n n2p n2n vbp vbpc vbnc vbn cm4b gm_slice
xcm4b vdd vss s2p s2n vcm cm4b vbp cmfb
xgm4c vdd vss n1p n1n n2p n2n vbp vbpc vbnc vbn cm4c gm_slice
xcm4c vdd vss s2p s2n vcm cm4c vbp cmfb

* integrating caps with lead resistors
* the lead resistors (about 670 ohm) put a zero that cancels the slices' phase lag at f0,
* sized on the extracted core, whose folding nodes carry their own wiring
xr1p n1p c1p vss rppd w=2u l=4.9u b=0
xc1p c1p vss cap_cmim w=25.8u l=25.8u
xr1n n1n c1n vss rppd w=2u l=4.9u b=0
xc1n c1n vss cap_cmim w=25.8u l=25.8u
* c2 is larger than c1 by what node 1 carries beyond node 2, from the extracted node totals
xr2p n2p c2p vss rppd w=2u l=4.9u b=0
xc2p c2p vss cap_cmim w=28.74u l=28.74u
xr2n n2n c2n vss rppd w=2u l=4.9u b=0
xc2n c2n vss cap_cmim w=28.74u l=28.74u

* fixed output load, the input pairs and tails of one slice on diodes
* it has no output and no cmfb, so it can neither rail nor amplify node 1's offset
xload vdd vss n1p n1n vbp load

* idle copies of the sampling network, so that node 1 and node 2 carry the replica's comparator load
xidle1 vss n1p n1n vrst vrefp vrefn sampler_idle
xidle2 vss n2p n2n vrst vrefp vrefn sampler_idle
.ends filter
