* drawn core: filter and replica

.subckt core vdd vss inp inn outp outn repp repn vbp vbpc vbnc vbn vcm vcmr vtp vtn vrefp pre preb chop chopb
xfilter vdd vss inp inn outp outn vbp vbpc vbnc vbn vcm filter
xreplica vdd vss repp repn vbp vbpc vbnc vbn vcmr vcm vtp vtn vrefp pre preb chop chopb replica
.ends core
