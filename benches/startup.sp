firgmcal start-up from a supply ramp
.include ../spice/firgmcal.spice
.include ../spice/cal_logic.spice
.model cal_logic_model d_cosim simulation="$ROOT/build/cosim/cal_logic_cosim.so" delay=150p

xdut vdd 0 inp inn outp outn vrefp vrefn iref clk rst_n done range_err code0 code1 code2 code3 code4 code5
+ clk_l rst_l cmp_l pre_l chop_l strobe_l sample_l t0_l t1_l t2_l t3_l t4_l t5_l t6_l b0_l b1_l b2_l
+ done_l err_l c0_l c1_l c2_l c3_l c4_l c5_l firgmcal
xlogic clk_l rst_l cmp_l pre_l chop_l strobe_l sample_l t0_l t1_l t2_l t3_l t4_l t5_l t6_l b0_l b1_l b2_l
+ done_l err_l c0_l c1_l c2_l c3_l c4_l c5_l cal_logic

* supply ramp from 0 v, settled at 200 ns; references and iref follow it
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

* clock from the end of the ramp, rst_n released exactly 0.5 us after vdd has settled
vclk clks 0 pulse(0 {vdd} 212.25n 0.5n 0.5n 12n 25n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 700n 0 700.5n {vdd})
rrst rsts rst_n 100

* klu takes a third off this transient on the extracted core
.option klu

.control
set num_threads=1
* reltol 1e-3 with a 0.5 ns step, at which no start-up run has stopped on the step control; the
* cal and tone transients run at the configuration's 1e-4 (benches/testbench.py)
option reltol=1e-3
save v(done) v(xdut.strobe) v(xdut.vcm) v(xdut.vcmr) v(outp) v(outn)
+ v(xdut.n2p) v(xdut.n2n) v(xdut.repp) v(xdut.repn)
tran 0.1n 2.2u 0 0.5n

let node1 = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
let node2 = (v(xdut.n2p) + v(xdut.n2n)) / 2 - v(xdut.vcm)
let replica = (v(xdut.repp) + v(xdut.repn)) / 2 - v(xdut.vcmr)

let node1_mv = -1
let node2_mv = -1
let replica_mv = -1
let node1_at_ns = 0
let node2_at_ns = 0
let replica_at_ns = 0

* sampling times: the six strobes, when the replica's cmfb is in control, then 100 ns after done
let times = vector(7)
let previous = 0
let strobe = 1
while strobe <= 6
  let t_strobe = -1
  meas tran t_strobe when v(xdut.strobe)=0.6 rise=$&strobe
  if t_strobe <= previous
    echo error: strobe $&strobe missing
    quit 1
  end
  let times[strobe - 1] = t_strobe
  let previous = t_strobe
  let strobe = strobe + 1
end
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
if t_done <= previous
  echo error: done did not rise after the last strobe
  quit 1
end
let times[6] = t_done + 100e-9

* worst common-mode error of each node over the samples
let sample = 0
while sample < 7
  let t_sample = times[sample]
  let at_node1 = 1e3
  let at_node2 = 1e3
  let at_replica = 1e3
  meas tran at_node1 find node1 at=$&t_sample
  meas tran at_node2 find node2 at=$&t_sample
  meas tran at_replica find replica at=$&t_sample
  if abs(at_node1) >= 1e3 | abs(at_node2) >= 1e3 | abs(at_replica) >= 1e3
    echo error: common mode not found at sample $&sample
    quit 1
  end
  echo sample $&sample at $&t_sample s: node1 $&at_node1 node2 $&at_node2 replica $&at_replica V
  if 1e3 * abs(at_node1) > node1_mv
    let node1_mv = 1e3 * abs(at_node1)
    let node1_at_ns = 1e9 * t_sample
  end
  if 1e3 * abs(at_node2) > node2_mv
    let node2_mv = 1e3 * abs(at_node2)
    let node2_at_ns = 1e9 * t_sample
  end
  if 1e3 * abs(at_replica) > replica_mv
    let replica_mv = 1e3 * abs(at_replica)
    let replica_at_ns = 1e9 * t_sample
  end
  let sample = sample + 1
end

let cm_error_mv = node1_mv
if node2_mv > cm_error_mv
  let cm_error_mv = node2_mv
end
if replica_mv > cm_error_mv
  let cm_error_mv = replica_mv
end
print node1_mv node1_at_ns node2_mv node2_at_ns replica_mv replica_at_ns t_done
print cm_error_mv
rusage time
.endc
.end
