* drawn core: filter and replica

.subckt core vdd vss inp inn outp outn n2p n2n s1p s1n s2p s2n repp repn srp srn topp topn
+ vbp vbpc vbnc vbn vcm vcmr vtp vtn vrst vrefp vrefn prep pren pre preb sample sampleb chop chopb chopo chopob
xfilter vdd vss inp inn outp outn n2p n2n s1p s1n s2p s2n vbp vbpc vbnc vbn vcm vrst vrefp vrefn filter
xreplica vdd vss repp repn srp srn topp topn vbp vbpc vbnc vbn vcmr vcm vtp vtn vrst vrefp vrefn
+ prep pren pre preb sample sampleb chop chopb chopo chopob replica
.ends core
