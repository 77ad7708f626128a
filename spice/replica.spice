* replica integrator of gm4 and node 2, chopped at mid-window

.subckt replica vdd vss outp outn vbp vbpc vbnc vbn vcmr vcm vtp vtn vrefp pre preb chop chopb
* input chopper
xsi1 vdd vss vtp chopp chopb chop tgate
xsi2 vdd vss vtn chopn chopb chop tgate
xsi3 vdd vss vtn chopp chop chopb tgate
xsi4 vdd vss vtp chopn chop chopb tgate

* inputs at vcm while pre is high, so the precharge switches carry only offset currents
xsi5 vdd vss chopp inp preb pre tgate
xsi6 vdd vss chopn inn preb pre tgate
xsi7 vdd vss vcm inp pre preb tgate
xsi8 vdd vss vcm inn pre preb tgate

* three slices of gm4
xgma vdd vss inp inn slicep slicen vbp vbpc vbnc vbn cma gm_slice
xcma vdd vss slicep slicen vcmr cma vbp cmfb
xgmb vdd vss inp inn slicep slicen vbp vbpc vbnc vbn cmb gm_slice
xcmb vdd vss slicep slicen vcmr cmb vbp cmfb
xgmc vdd vss inp inn slicep slicen vbp vbpc vbnc vbn cmc gm_slice
xcmc vdd vss slicep slicen vcmr cmc vbp cmfb

* slices off the caps during precharge, with their outputs shorted
* connected, the cmfb fought the precharge and wound up, and its recovery after release moved the
* common mode at the strobe by up to 20 mV, which the comparator turns into 40 mV of threshold
xsr1 vdd vss slicep chopperp preb pre tgate
xsr2 vdd vss slicen choppern preb pre tgate
xss vdd vss slicep slicen pre preb tgate

* output chopper
xso1 vdd vss chopperp outp chopb chop tgate
xso2 vdd vss choppern outn chopb chop tgate
xso3 vdd vss chopperp outn chop chopb tgate
xso4 vdd vss choppern outp chop chopb tgate

* precharge to -vref/2 about the 0.42 v common mode
* the vrefp side goes through a copy of the vcm tap's 2.5 kohm, so the cmfb's residual
* common-mode current shifts both outputs alike and never the start point
xsp1 vdd vss vcm outp pre preb tgate
xrpre vrefp prep vss rppd w=8u l=77u b=0
xsp2 vdd vss prep outn pre preb tgate

* caps matched to c2, larger by the three gm3 inputs that node 2 carries and the replica lacks
xrp outp capp vss rppd w=2u l=2.4u b=0
xcp capp vss cap_cmim w=28.8u l=28.8u
xrn outn capn vss rppd w=2u l=2.4u b=0
xcn capn vss cap_cmim w=28.8u l=28.8u

xwires vss outp outn slicep slicen inp inn replica_wires
.ends replica
