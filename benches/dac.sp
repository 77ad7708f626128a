dac span and code step settling
.param tstep=300n tback=600n

* supply and reference current
vsup vdd 0 dc {vdd}
iref vdd iref dc 10u

* code 0, a step to code 63 and back, through the logic buffers
vcode codes 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {vdd} {tback} {vdd} {tback+0.2n} 0)
rcode codes code 100
xbt0 t0 code vdd 0 sg13g2_buf_1
xbt1 t1 code vdd 0 sg13g2_buf_1
xbt2 t2 code vdd 0 sg13g2_buf_1
xbt3 t3 code vdd 0 sg13g2_buf_1
xbt4 t4 code vdd 0 sg13g2_buf_1
xbt5 t5 code vdd 0 sg13g2_buf_1
xbt6 t6 code vdd 0 sg13g2_buf_1
xbb0 b0 code vdd 0 sg13g2_buf_1
xbb1 b1 code vdd 0 sg13g2_buf_1
xbb2 b2 code vdd 0 sg13g2_buf_1

xdut vdd 0 iref idac t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 dac

* bias cell input, a pmos diode with two mirror copies on its gate
vprobe vdd load 0
xdiode idac idac load vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4e-12 ad=1.9e-12 ps=21.36e-6 pd=10.76e-6
xcopy1 0 idac vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4e-12 ad=1.9e-12 ps=21.36e-6 pd=10.76e-6
xcopy2 0 idac vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4e-12 ad=1.9e-12 ps=21.36e-6 pd=10.76e-6

.control
set num_threads=1
save vprobe#branch v(idac) v(t0)
tran 0.1n 900n

let current = vprobe#branch
let low = -1
let high = -1
let back = -1
let v_idac63 = -1
meas tran low find current at=290n
meas tran high find current at=590n
meas tran back find current at=890n
meas tran v_idac63 find v(idac) at=590n
if low <= 0
  echo error: code 0 current not measured
  quit 1
end
if high <= low
  echo error: code 63 current not measured
  quit 1
end
if back <= 0
  echo error: return current not measured
  quit 1
end

* settling to 0.25% of the step, up and down
let t_up = -1
let t_down = -1
meas tran t_up when v(t0)=0.6 rise=1
meas tran t_down when v(t0)=0.6 fall=1
if t_up < 300e-9
  echo error: code step not seen
  quit 1
end
if t_down < 600e-9
  echo error: code return not seen
  quit 1
end
let step = high - low
let error_up = abs(current - high) / step
let error_down = abs(current - back) / step
let last_up = -1
let last_down = -1
meas tran last_up when error_up=2.5e-3 cross=last from=$&t_up to=590n
meas tran last_down when error_down=2.5e-3 cross=last from=$&t_down to=890n
if last_up < t_up
  echo error: upward settling not measured
  quit 1
end
if last_down < t_down
  echo error: downward settling not measured
  quit 1
end
let settle_up = 1e9 * (last_up - t_up)
let settle_down = 1e9 * (last_down - t_down)
let settle_ns = settle_up
if settle_down > settle_ns
  let settle_ns = settle_down
end

let i_code0_ua = 1e6 * low
let i_code63_ua = 1e6 * high
let span = high / low
print i_code0_ua
print i_code63_ua
print span
print v_idac63
print settle_up
print settle_down
print settle_ns
rusage time
.endc
.end
