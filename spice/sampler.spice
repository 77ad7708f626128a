* sampling network of the replica, compares the step since release with vrefp - vrefn
* cs is two units and cr one, so the trip is vref whatever the parasitic on the top plates

.subckt sampler vdd vss outp outn topp topn vrst vrefp vrefn pre preb
xcsp1 outp topp cap_cmim w=9u l=9u
xcsp2 outp topp cap_cmim w=9u l=9u
xcrp topp botp cap_cmim w=9u l=9u
xcsn1 outn topn cap_cmim w=9u l=9u
xcsn2 outn topn cap_cmim w=9u l=9u
xcrn topn botn cap_cmim w=9u l=9u

* top plates reset while pre is high
xrstp vdd vss topp vrst pre preb tgate
xrstn vdd vss topn vrst pre preb tgate

* bottom plates cross over on release
xbp1 vdd vss botp vrefp pre preb tgate
xbp2 vdd vss botp vrefn preb pre tgate
xbn1 vdd vss botn vrefn pre preb tgate
xbn2 vdd vss botn vrefp preb pre tgate
.ends sampler

* idle copy for node 1 and node 2, top plates held only through an off switch
.subckt sampler_idle vdd vss outp outn vrst vrefp vrefn
xcsp1 outp topp cap_cmim w=9u l=9u
xcsp2 outp topp cap_cmim w=9u l=9u
xcrp topp vrefp cap_cmim w=9u l=9u
xcsn1 outn topn cap_cmim w=9u l=9u
xcsn2 outn topn cap_cmim w=9u l=9u
xcrn topn vrefn cap_cmim w=9u l=9u
xrstp vdd vss topp vrst vss vdd tgate
xrstn vdd vss topn vrst vss vdd tgate
.ends sampler_idle
