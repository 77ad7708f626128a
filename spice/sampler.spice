* sampling network of the replica and its idle copy for nodes 1 and 2

.subckt sampler vdd vss outp outn topp topn vrst vrefp vrefn pre preb
* cs is two units and cr one, so the trip is vref
xcsp1 topp outp cap_cmim w=7.5u l=7.5u
xcsp2 topp outp cap_cmim w=7.5u l=7.5u
xcrp topp botp cap_cmim w=7.5u l=7.5u
xcsn1 topn outn cap_cmim w=7.5u l=7.5u
xcsn2 topn outn cap_cmim w=7.5u l=7.5u
xcrn topn botn cap_cmim w=7.5u l=7.5u

* top plates at vrst while pre is high
xtp topp vrst pre vss plate_reset
xtn topn vrst pre vss plate_reset

* bottom plates, crossed over while pre is low
* the vrefn switches close on preb, an inverter after pre, so the bottom plates move only
* once the top plates float; the vrefp switch opens a little before them, which costs
* 0.03 to 0.07% of feedthrough
* three tgates on each vrefp path bring it near the vrefn path's resistance, so both top
* plates see the same source while the strongarm evaluates
xbp1 vdd vss botp vrefp pre preb tgate
xbp2 vdd vss botp vrefp pre preb tgate
xbp3 vdd vss botp vrefp pre preb tgate
xbp4 vdd vss botp vrefn preb pre tgate
xbn1 vdd vss botn vrefn pre preb tgate
xbn2 vdd vss botn vrefp preb pre tgate
xbn3 vdd vss botn vrefp preb pre tgate
xbn4 vdd vss botn vrefp preb pre tgate
.ends sampler

* the top plates hang on vrst through a high resistance only, so the node sees cs in
* series with cr and the plate load, as the replica's node does during its window
.subckt sampler_idle vss outp outn vrst vrefp vrefn
xcsp1 topp outp cap_cmim w=7.5u l=7.5u
xcsp2 topp outp cap_cmim w=7.5u l=7.5u
xcrp topp vrefp cap_cmim w=7.5u l=7.5u
xcsn1 topn outn cap_cmim w=7.5u l=7.5u
xcsn2 topn outn cap_cmim w=7.5u l=7.5u
xcrn topn vrefn cap_cmim w=7.5u l=7.5u
xip topp vrst vss idle_plate
xin topn vrst vss idle_plate
.ends sampler_idle
