* replica integrator of gm4 and node 2, chopped at mid-window
* outp and outn carry the caps, the precharge and the sampling network's cs

.subckt replica vdd vss outp outn sensep sensen topp topn vbp vbpc vbnc vbn vcmr vcm vtp vtn vrst
+ vrefp vrefn prep pren pre preb sample sampleb chop chopb chopo chopob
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

* three slices of gm4, each cmfb senses the caps through sensep and sensen
xgma vdd vss inp inn slicep slicen vbp vbpc vbnc vbn cma gm_slice
xcma vdd vss sensep sensen vcmr cma vbp cmfb
xgmb vdd vss inp inn slicep slicen vbp vbpc vbnc vbn cmb gm_slice
xcmb vdd vss sensep sensen vcmr cmb vbp cmfb
xgmc vdd vss inp inn slicep slicen vbp vbpc vbnc vbn cmc gm_slice
xcmc vdd vss sensep sensen vcmr cmc vbp cmfb

* output chopper on chopo, which lags chop by about the slices' delay, so that the caps
* are swapped when the slice current reverses and not before it (design notes, chop loss)
xso1 vdd vss slicep outp chopob chopo tgate
xso2 vdd vss slicen outn chopob chopo tgate
xso3 vdd vss slicep outn chopo chopob tgate
xso4 vdd vss slicen outp chopo chopob tgate

* precharge to -vref/2 about 0.42 v from the precharge ladder, equal source resistance on both sides
xsp1 vdd vss prep outp pre preb tgate
xsp2 vdd vss pren outn pre preb tgate

* caps set from the extracted node totals, so that this node equals node 2 (benches/nodes.sp)
xrp outp capp vss rppd w=2u l=4.9u b=0
xcp capp vss cap_cmim w=28.63u l=28.63u
xrn outn capn vss rppd w=2u l=4.9u b=0
xcn capn vss cap_cmim w=28.63u l=28.63u

* the sampling network lets go while the precharge still holds outp and outn, so the crossover
* of its reference capacitors kicks the precharge ladder and not the step
xsampler vdd vss outp outn topp topn vrst vrefp vrefn sample sampleb sampler
.ends replica
