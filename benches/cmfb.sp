common-mode loop gain of node 1, node 2 and the replica by tian's method at codes 0 and 63

.param code=63
.param u1=0 i1=0 u2=0 i2=0 ur=0 ir=0

vsupply vdd 0 {vdd}
* dac from the 10 ua bench reference at .param code
.include dac_code.inc
xbias vdd 0 idac vbp vbpc vbn vbnc bias
vcm cm 0 0.32
vrep rep 0 0.42

* node 1, five slices and five cmfbs, inputs on the node as the damping slice has them
x1a vdd 0 n1p n1n n1n n1p vbp vbpc vbnc vbn c1a gm_slice
x1b vdd 0 n1p n1n n1n n1p vbp vbpc vbnc vbn c1b gm_slice
x1c vdd 0 n1p n1n n1n n1p vbp vbpc vbnc vbn c1c gm_slice
x1d vdd 0 n1p n1n n1n n1p vbp vbpc vbnc vbn c1d gm_slice
x1e vdd 0 n1p n1n n1n n1p vbp vbpc vbnc vbn c1e gm_slice
xf1a vdd 0 s1p s1n cm c1a vbp cmfb
xf1b vdd 0 s1p s1n cm c1b vbp cmfb
xf1c vdd 0 s1p s1n cm c1c vbp cmfb
xf1d vdd 0 s1p s1n cm c1d vbp cmfb
xf1e vdd 0 s1p s1n cm c1e vbp cmfb
xc1p n1p 0 cap_cmim w=25.8u l=25.8u
xc1n n1n 0 cap_cmim w=25.8u l=25.8u
xk1p n1p 0 cap_cmim w=11.5u l=11.5u
xk1n n1n 0 cap_cmim w=11.5u l=11.5u

* node 2, three slices fed back from their own node
x2a vdd 0 n2p n2n n2n n2p vbp vbpc vbnc vbn c2a gm_slice
x2b vdd 0 n2p n2n n2n n2p vbp vbpc vbnc vbn c2b gm_slice
x2c vdd 0 n2p n2n n2n n2p vbp vbpc vbnc vbn c2c gm_slice
xf2a vdd 0 s2p s2n cm c2a vbp cmfb
xf2b vdd 0 s2p s2n cm c2b vbp cmfb
xf2c vdd 0 s2p s2n cm c2c vbp cmfb
xc2p n2p 0 cap_cmim w=27.8u l=27.8u
xc2n n2n 0 cap_cmim w=27.8u l=27.8u
xk2p n2p 0 cap_cmim w=11.5u l=11.5u
xk2n n2n 0 cap_cmim w=11.5u l=11.5u

* replica, inputs at vcm through the switch resistance, outputs at 0.42 v
rrp cm rip 1.5k
rrn cm rin 1.5k
x3a vdd 0 rip rin nrp nrn vbp vbpc vbnc vbn c3a gm_slice
x3b vdd 0 rip rin nrp nrn vbp vbpc vbnc vbn c3b gm_slice
x3c vdd 0 rip rin nrp nrn vbp vbpc vbnc vbn c3c gm_slice
xf3a vdd 0 s3p s3n rep c3a vbp cmfb
xf3b vdd 0 s3p s3n rep c3b vbp cmfb
xf3c vdd 0 s3p s3n rep c3c vbp cmfb
xc3p nrp 0 cap_cmim w=27.8u l=27.8u
xc3n nrn 0 cap_cmim w=27.8u l=27.8u
xk3p nrp 0 cap_cmim w=11.5u l=11.5u
xk3n nrn 0 cap_cmim w=11.5u l=11.5u

* loop probes between each node and its cmfb sense inputs, zero unless the case is measured
vp1p n1p s1p dc 0 ac {u1}
vp1n n1n s1n dc 0 ac {u1}
ip1p 0 n1p dc 0 ac {i1}
ip1n 0 n1n dc 0 ac {i1}
vp2p n2p s2p dc 0 ac {u2}
vp2n n2n s2n dc 0 ac {u2}
ip2p 0 n2p dc 0 ac {i2}
ip2n 0 n2n dc 0 ac {i2}
vp3p nrp s3p dc 0 ac {ur}
vp3n nrn s3n dc 0 ac {ur}
ip3p 0 nrp dc 0 ac {ir}
ip3n 0 nrn dc 0 ac {ir}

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
  foreach k 1 2 3
    if $k = 1
      set case = node1
      set uname = u1
      set iname = i1
      set node = n1p
      set probe = vp1p
    end
    if $k = 2
      set case = node2
      set uname = u2
      set iname = i2
      set node = n2p
      set probe = vp2p
    end
    if $k = 3
      set case = replica
      set uname = ur
      set iname = ir
      set node = nrp
      set probe = vp3p
    end

    * voltage injection
    alterparam code = $current
    alterparam u1 = 0
    alterparam u2 = 0
    alterparam ur = 0
    alterparam i1 = 0
    alterparam i2 = 0
    alterparam ir = 0
    alterparam $uname = 1
    reset
    ac dec 20 1k 10g
    let vx = v($node)
    let ix = i($probe)
    set first = $curplot

    * current injection
    alterparam $uname = 0
    alterparam $iname = 1
    reset
    ac dec 20 1k 10g
    let t = -1/(1 - 1/(2*({$first}.ix*v($node) - {$first}.vx*i($probe)) + {$first}.vx + i($probe)))
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tmag=1 fall=1
    meas ac phase_at_ugf find tph when tmag=1 fall=1
    let margin = 180 + phase_at_ugf
    let t0 = db(tmag[0])
    let p0 = abs(tph[0])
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
