firgmcal start-up from a supply ramp
.include ../spice/wire_loads.spice
.include ../spice/sampler.spice
.include ../spice/filter.spice
.include ../spice/replica.spice
.include ../spice/core.spice
.include ../spice/firgmcal.spice
.include ../spice/cal_logic.spice
.model cal_logic_model d_cosim simulation="$ROOT/build/cosim/cal_logic_cosim.so" delay=150p

xdut vdd 0 inp inn outp outn vrefp vrefn iref clk rst_n done range_err code0 code1 code2 code3 code4 code5
+ clk_l rst_l cmp_l pre_l chop_l strobe_l t0_l t1_l t2_l t3_l t4_l t5_l t6_l b0_l b1_l b2_l
+ done_l err_l c0_l c1_l c2_l c3_l c4_l c5_l firgmcal
xlogic clk_l rst_l cmp_l pre_l chop_l strobe_l t0_l t1_l t2_l t3_l t4_l t5_l t6_l b0_l b1_l b2_l
+ done_l err_l c0_l c1_l c2_l c3_l c4_l c5_l cal_logic

* supply ramp from 0 v, references and iref follow it
vsup vsup 0 pwl(0 0 200n {vdd})
rsup vsup vdd 0.2
vrefp refp 0 pwl(0 0 200n 0.52)
rrefp refp vrefp 50
vrefn refn 0 pwl(0 0 200n 0.12)
rrefn refn vrefn 50
iref vdd iref pwl(0 0 200n 10u)

* input at vcm through 1 kohm
vinp ins 0 pwl(0 0 200n 0.32)
rinp ins inp 1k
vinn inns 0 pwl(0 0 200n 0.32)
rinn inns inn 1k

* load beyond the port
cloadp outp 0 10f
cloadn outn 0 10f

* clock starts once the supply is up, reset released after four clock periods
vclk clks 0 pulse(0 {vdd} 212.25n 0.5n 0.5n 12n 25n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 300n 0 300.5n {vdd})
rrst rsts rst_n 100

.control
set num_threads=1
save v(done) v(xdut.strobe) v(xdut.vcm) v(xdut.vcmr) v(outp) v(outn)
+ v(xdut.n2p) v(xdut.n2n) v(xdut.xcore.xfilter.load)
+ v(xdut.xcore.xreplica.slicep) v(xdut.xcore.xreplica.slicen)
tran 0.1n 1.75u 0 0.2n

let node1 = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
let node2 = (v(xdut.n2p) + v(xdut.n2n)) / 2 - v(xdut.vcm)
let load = v(xdut.xcore.xfilter.load) - v(xdut.vcm)
let replica = (v(xdut.xcore.xreplica.slicep) + v(xdut.xcore.xreplica.slicen)) / 2 - v(xdut.vcmr)

* replica common mode at each strobe, when its cmfb is in control
let worst_replica = 0
let previous = 0
let strobe = 1
while strobe <= 6
  meas tran t_strobe when v(xdut.strobe)=0.6 rise=$&strobe
  if t_strobe > previous
    meas tran replica_at find replica at=$&t_strobe
    if abs(replica_at) > worst_replica
      let worst_replica = abs(replica_at)
    end
    let previous = t_strobe
  else
    echo error: strobe $&strobe missing
    quit 1
  end
  let strobe = strobe + 1
end

* filter and load after done
meas tran t_done when v(done)=0.6 rise=1
let after = t_done + 100e-9
meas tran node1_after find node1 at=$&after
meas tran node2_after find node2 at=$&after
meas tran load_after find load at=$&after
meas tran replica_after find replica at=$&after

let node1_mv = 1e3 * abs(node1_after)
let node2_mv = 1e3 * abs(node2_after)
let load_mv = 1e3 * abs(load_after)
let replica_strobe_mv = 1e3 * worst_replica
let replica_done_mv = 1e3 * abs(replica_after)
let cm_error_mv = node1_mv
if node2_mv > cm_error_mv
  let cm_error_mv = node2_mv
end
if load_mv > cm_error_mv
  let cm_error_mv = load_mv
end
if replica_strobe_mv > cm_error_mv
  let cm_error_mv = replica_strobe_mv
end
print node1_mv node2_mv load_mv replica_strobe_mv replica_done_mv t_done
print cm_error_mv
rusage time
.endc
.end
