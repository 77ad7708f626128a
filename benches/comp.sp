comparator offset by bisection over strobes
.param dv=0

* signal pair as the replica node, a high source impedance and a switch onto its capacitance
vsigp sigp 0 dc {0.52 + dv/2}
rsigp sigp sigps 15k
vsign sign 0 dc {0.32 - dv/2}
rsign sign signs 15k
xswp vdd 0 sigps inp vdd 0 tgate
xswn vdd 0 signs inn vdd 0 tgate
xcinp inp 0 cap_cmim w=31.6e-6 l=31.6e-6 m=1
xcinn inn 0 cap_cmim w=31.6e-6 l=31.6e-6 m=1

* reference pair from the ladder, as in the circuit
vrefp refps 0 dc 0.52
rrefp refps vrefp 50
vrefn refns 0 dc 0.12
rrefn refns vrefn 50
xdivider vrefp vrefn 0 vcm vcmr vtp vtn crefp crefn divider

* supply and strobe
vsup vdd 0 dc {vdd}
vstrobe strobes 0 pulse(0 {vdd} 3n 0.3n 0.3n 12.2n 25n)
rstrobe strobes strobein 100
xbstrobe strobe strobein vdd 0 sg13g2_buf_1

xdut vdd 0 inp inn crefp crefn strobe q qb comparator

* next stage on both outputs
xbq ql q vdd 0 sg13g2_buf_1
xbqb qbl qb vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(q) v(qb) v(strobe) v(inp) v(inn) v(crefp) v(crefn)

* trip point of inp - inn, searched over +-20 mV around the reference difference
let low = -20e-3
let high = 20e-3
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 20p 21n

  let t_fall = -1
  let q_late = -1
  let qb_late = -1
  meas tran t_fall when v(strobe)=0.6 fall=1
  meas tran q_late find v(q) at=20.5n
  meas tran qb_late find v(qb) at=20.5n
  if t_fall < 15e-9
    echo error: strobe did not fall
    quit 1
  end
  if q_late < 0
    echo error: latch output not measured
    quit 1
  end
  if qb_late < 0
    echo error: latch output not measured
    quit 1
  end

  if q_late > 0.6
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
if high - low > 1e-4
  echo error: bisection did not narrow
  quit 1
end
if abs(low + high) > 39.9e-3
  echo error: trip point outside the search range
  quit 1
end

* reference difference as the pair saw it, before the strobe
let reference = -1
let difference = v(crefp) - v(crefn)
meas tran reference find difference at=2.5n
if reference < 0.15
  echo error: reference difference not measured
  quit 1
end
let trip = 0.2 + (low + high) / 2
let offset_mv = 1e3 * (trip - reference)
let reference_mv = 1e3 * reference
print reference_mv
print offset_mv
rusage time
.endc
.end
