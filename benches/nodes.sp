node capacitance of the core at 15 MHz: each node driven alone through 1 F, the others held

.param code=32

vsupply vdd 0 {vdd}
.include dac_code.inc
xbias vdd 0 idac vbp vbpc vbn vbnc bias

vrefp refps 0 0.52
rrefp refps vrefp 50
vrefn refns 0 0.12
rrefn refns vrefn 50
xdivider vrefp vrefn 0 vcm vcmr vtp vtn vrst prep pren divider

* filter input on vcm through the response bench's source resistance
rinp vcm inp 1k
rinn vcm inn 1k

* replica's window, precharge and plate reset off, chopper still
vpre pre 0 0
vpreb preb 0 {vdd}
vsample sample 0 0
vsampleb sampleb 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}

* both replica inputs sit on vcm, because on the k vref taps the replica would
* integrate to a rail at the operating point
xdut vdd 0 inp inn outp outn n2p n2n outp outn n2p n2n repp repn repp repn topp topn
+ vbp vbpc vbnc vbn vcm vcmr vcm vcm vrst vrefp vrefn prep pren pre preb sample sampleb chop chopb chop chopb core
cportp outp 0 10f
cportn outn 0 10f

* comparator on the floating top plates, reset with its tail on as in the window.
* 1 Gohm puts the plates at the reset level for the operating point and is
* invisible at 15 MHz
vstrobe strobe 0 0
xcomp vdd 0 topp topn strobe q qb vdd comparator
rtopp topp vrst 1g
rtopn topn vrst 1g

* node drives, magnitudes set below, n side in antiphase
v1p d1p 0 dc 0 ac 0
c1p d1p outp 1
v1n d1n 0 dc 0 ac 0 180
c1n d1n outn 1
v2p d2p 0 dc 0 ac 0
c2p d2p n2p 1
v2n d2n 0 dc 0 ac 0 180
c2n d2n n2n 1
vrp drp 0 dc 0 ac 0
crp drp repp 1
vrn drn 0 dc 0 ac 0 180
crn drn repn 1

* the first newton iteration from zero fails on the extracted core and costs
* half a minute before gmin stepping, which converges alone
.option noopiter

.control
set num_threads=1

* operating point, replica near its centre
op
let replica_offset_mv = 1000*(v(repp) - v(repn))
let replica_cm = (v(repp) + v(repn))/2
print replica_offset_mv replica_cm
if abs(replica_offset_mv) > 50
  echo "nodes bench: replica off its centre, run void"
  quit 1
end

* node 1
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
ac lin 1 15meg 15meg
let c_node1_ff = 1e15*(imag(-i(v1p)/v(outp)) + imag(-i(v1n)/v(outn)))/(4*pi*15e6)
if abs(mag(v(outp)) - 0.5) > 0.005 or c_node1_ff < 500 or c_node1_ff > 5000
  echo "nodes bench: node 1 not driven, run void"
  quit 1
end
print c_node1_ff
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0

* node 2
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
ac lin 1 15meg 15meg
let c_node2_ff = 1e15*(imag(-i(v2p)/v(n2p)) + imag(-i(v2n)/v(n2n)))/(4*pi*15e6)
if abs(mag(v(n2p)) - 0.5) > 0.005 or c_node2_ff < 500 or c_node2_ff > 5000
  echo "nodes bench: node 2 not driven, run void"
  quit 1
end
print c_node2_ff
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0

* replica
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = 0.5
ac lin 1 15meg 15meg
let c_replica_ff = 1e15*(imag(-i(vrp)/v(repp)) + imag(-i(vrn)/v(repn)))/(4*pi*15e6)
if abs(mag(v(repp)) - 0.5) > 0.005 or c_replica_ff < 500 or c_replica_ff > 5000
  echo "nodes bench: replica not driven, run void"
  quit 1
end
print c_replica_ff
rusage time
.endc
.end
