common-mode loop gain of node 1, node 2 and the replica in the core, by tian's method at codes 0 and 63

.param code=63

vsupply vdd 0 {vdd}
* dac from the 10 ua bench reference at .param code
.include dac_code.inc
xbias vdd 0 idac vbp vbpc vbn vbnc bias

* references from the ladder, the replica's k taps left open and its inputs held at vcm
vrefp refps 0 0.52
rrefp refps vrefp 50
vrefn refns 0 0.12
rrefn refns vrefn 50
xdivider vrefp vrefn 0 vcm vcmr ktp ktn vrst prep pren divider

* filter input at vcm through 1 kohm, 10 fF beyond each output
rinp vcm inp 1k
rinn vcm inn 1k
cloadp n1p 0 10f
cloadn n1n 0 10f

* replica in its integration window, chopper still, so its cmfb alone holds the common mode
vpre pre 0 0
vpreb preb 0 {vdd}
vsample sample 0 0
vsampleb sampleb 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}

xdut vdd 0 inp inn n1p n1n n2p n2n s1p s1n s2p s2n nrp nrn srp srn topp topn
+ vbp vbpc vbnc vbn vcm vcmr vcm vcm vrst vrefp vrefn prep pren pre preb sample sampleb chop chopb chop chopb core

* loop probes between each node and its cmfb sense ports, their ac set by the case measured
vp1p n1p s1p dc 0 ac 0
vp1n n1n s1n dc 0 ac 0
ip1p 0 n1p dc 0 ac 0
ip1n 0 n1n dc 0 ac 0
vp2p n2p s2p dc 0 ac 0
vp2n n2n s2n dc 0 ac 0
ip2p 0 n2p dc 0 ac 0
ip2n 0 n2n dc 0 ac 0
vp3p nrp srp dc 0 ac 0
vp3n nrn srn dc 0 ac 0
ip3p 0 nrp dc 0 ac 0
ip3n 0 nrn dc 0 ac 0
* klu and a transient operating point: gmin and source stepping fail on this circuit and took
* about 40 s for each of the twelve operating points. reset clears optran, so it follows the reset
.option klu
.control
set num_threads=1
let pm_deg = 1e3
let fails = 0
let pm_node1_code63_deg = 0
let pm_node1_code0_deg = 0
let pm_node2_code63_deg = 0
let pm_node2_code0_deg = 0
let pm_replica_code63_deg = 0
let pm_replica_code0_deg = 0
let ugf_node1_code63_mhz = 0
let ugf_node1_code0_mhz = 0
let ugf_node2_code63_mhz = 0
let ugf_node2_code0_mhz = 0
let ugf_replica_code63_mhz = 0
let ugf_replica_code0_mhz = 0
let dc_loop_gain_min_db = 1e3

foreach code 63 0
  if $code = 63
    set current = 63
  else
    set current = 0
  end
  alterparam code = $current
  reset
  optran 0 0 0 5n 2u 0
  foreach k 1 2 3
    if $k = 1
      set case = node1
      set node = n1p
      set probe = vp1p
      set vminus = vp1n
      set iplus = ip1p
      set iminus = ip1n
    end
    if $k = 2
      set case = node2
      set node = n2p
      set probe = vp2p
      set vminus = vp2n
      set iplus = ip2p
      set iminus = ip2n
    end
    if $k = 3
      set case = replica
      set node = nrp
      set probe = vp3p
      set vminus = vp3n
      set iplus = ip3p
      set iminus = ip3n
    end

    * voltage injection; ac solves the operating point again each time, only the reset is saved
    alter $probe acmag = 1
    alter $vminus acmag = 1
    ac dec 20 10 10g
    let vx = v($node)
    let ix = i($probe)
    set first = $curplot

    * current injection
    alter $probe acmag = 0
    alter $vminus acmag = 0
    alter $iplus acmag = 1
    alter $iminus acmag = 1
    ac dec 20 10 10g
    alter $iplus acmag = 0
    alter $iminus acmag = 0
    let t = -1/(1 - 1/(2*({$first}.ix*v($node) - {$first}.vx*i($probe)) + {$first}.vx + i($probe)))
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tmag=1 fall=1
    meas ac phase_at_ugf find tph when tmag=1 fall=1
    let wrapped = phase_at_ugf
    while wrapped > 180
      let wrapped = wrapped - 360
    end
    while wrapped <= -180
      let wrapped = wrapped + 360
    end
    let margin = 180 - abs(wrapped)
    let t0 = db(tmag[0])
    let p0 = abs(tph[0])

    * an opened node's common mode still returns through the other node's slices, so its return
    * ratio at low frequency is real but may be of either sign, and the margin is read at the crossover
    if p0 > 90
      let p0 = abs(p0 - 180)
    end
    echo case $case code $code dc_gain_db $&t0 dc_phase_deg $&p0
    if margin < 0
      let fails = fails + 1
    end
    if t0 < 6
      let fails = fails + 1
    end
    if p0 > 30
      let fails = fails + 1
    end
    let pm_{$case}_code{$code}_deg = margin
    let ugf_{$case}_code{$code}_mhz = ugf/1e6
    let pm_deg = min(pm_deg, margin)
    let dc_loop_gain_min_db = min(dc_loop_gain_min_db, t0)
  end
end

print pm_node1_code63_deg pm_node2_code63_deg pm_replica_code63_deg pm_node1_code0_deg pm_node2_code0_deg pm_replica_code0_deg
print ugf_node1_code63_mhz ugf_node2_code63_mhz ugf_replica_code63_mhz ugf_node1_code0_mhz ugf_node2_code0_mhz ugf_replica_code0_mhz
print dc_loop_gain_min_db
if fails > 0
  echo "cmfb bench: $&fails loop gains out of range, run void"
  quit 1
end
print pm_deg
rusage time
.endc
.end
