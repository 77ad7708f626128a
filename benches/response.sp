bandpass response of the drawn core at code 32: gain at the peak, f0 and q

.param code=32

vsupply vdd 0 {vdd}
* dac from the 10 ua bench reference at .param code
.include dac_code.inc
xbias vdd 0 idac vbp vbpc vbn vbnc bias

* references through the ladder, the replica's k taps unused here
vrefp refps 0 0.52
rrefp refps vrefp 50
vrefn refns 0 0.12
rrefn refns vrefn 50
xdivider vrefp vrefn 0 vcm vcmr vtp vtn vrst prep pren divider

* differential input about 0.32 v through 1 kohm per side
vcm cm 0 0.32
vin inp_s cm dc 0 ac 0.5
ein inn_s cm cm inp_s 1
rsp inp_s inp 1k
rsn inn_s inn 1k

* core with every cmfb sense port on its node, precharge on and the chopper still
vpre pre 0 {vdd}
vpreb preb 0 0
vsample sample 0 {vdd}
vsampleb sampleb 0 0
vchop chop 0 0
vchopb chopb 0 {vdd}
xdut vdd 0 inp inn outp outn n2p n2n outp outn n2p n2n repp repn repp repn topp topn
+ vbp vbpc vbnc vbn vcm vcmr vtp vtn vrst vrefp vrefn prep pren pre preb sample sampleb chop chopb chop chopb core
cloadp outp 0 10f
cloadn outn 0 10f

* each cmfb resistor of the drawn core is a chain of rppd segments whose inner nodes
* touch nothing but the resistor model, which leaves the first matrix singular
.option rshunt=1e9

.control
set num_threads=1

* one sweep, because every analysis solves the operating point again
ac dec 200 4meg 60meg
let g = db(v(outp) - v(outn))
meas ac gain_db max g
meas ac fpk max_at g
let edge = gain_db - 3
meas ac flo when g=$&edge rise=1
meas ac fhi when g=$&edge fall=last

* a peak at a sweep end or a band that does not bracket it means the response is not a bandpass
let fails = 0
if fpk < 4.5meg
  let fails = fails + 1
end
if fpk > 55meg
  let fails = fails + 1
end
if flo >= fpk
  let fails = fails + 1
end
if fhi <= fpk
  let fails = fails + 1
end
if fails > 0
  echo "response bench: no bandpass peak inside the sweep, run void"
  quit 1
end

let f0_mhz = fpk/1e6
let q = fpk/(fhi - flo)
print gain_db f0_mhz q
rusage time
.endc
.end
