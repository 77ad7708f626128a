comparator offset and trip through the sampling network, by bisection over strobes
.include ../spice/sampler.spice

.param amp=1 dcm=0 ramp=0
.csparam vhalf={vdd/2}

* the kit's mim model puts 55 mohm in series with each capacitor, and against those 18 S
* branches the default 1 pA current tolerance stalled the time step at the crossover in
* 3 of 30 samples. 100 pA moves the offset by less than 0.1 uV.
.option abstol=1e-10

* replica outputs as their node capacitance, driven by the slices' currents, with the
* slices' output resistance to the precharge levels setting the start point
cnodep outp 0 1.5p
cnoden outn 0 1.5p
vprep prep 0 0.32
rprep prep outp 3meg
vpren pren 0 0.52
rpren pren outn 3meg

* static step over 20 ns with the common mode moved by dcm, or 8 mV/ns from release on
.param istep={1.72p * 0.2 / 20n} islope={1.72p * 4e6}
.param idrivep={ramp * amp * islope + (1 - ramp) * istep * (amp + dcm / 0.2)}
.param idriven={ramp * amp * islope + (1 - ramp) * istep * (amp - dcm / 0.2)}
.param ihold={ramp * amp * islope}
ip 0 outp pwl(0 0 5.5n 0 5.6n {idrivep} 25.5n {idrivep} 25.6n {ihold} 100n {ihold})
in outn 0 pwl(0 0 5.5n 0 5.6n {idriven} 25.5n {idriven} 25.6n {ihold} 100n {ihold})

* references and the reset level as a decoupled ladder tap
vrefp refp 0 0.52
rrefp refp vrefp 50
vrefn refn 0 0.12
rrefn refn vrefn 50
vrst rsts 0 0.30
rrst rsts vrst 2.5k
xcrst vrst 0 cap_cmim w=45u l=45u

vsup vdd 0 {vdd}

* sequencer timing, with release at 5 ns, the strobe two periods later, pre back half a
* period after the strobe and the decision read at the next rising edge as the strobe falls
vpre prel 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 67.5n 0 67.6n {vdd})
rpre prel prein 100
xbpre pre prein vdd 0 sg13g2_buf_2
xipre preb pre vdd 0 sg13g2_inv_2
vstrobe strobel 0 pwl(0 0 55n 0 55.1n {vdd} 80.2n {vdd} 80.3n 0)
rstrobe strobel strobein 100
xbstrobe strobe strobein vdd 0 sg13g2_buf_2

xsampler vdd 0 outp outn topp topn vrst vrefp vrefn pre preb sampler
xdut vddcomp 0 topp topn strobe q qb vddcomp comparator
vcomp vdd vddcomp 0

* the output latch starts set, so that it draws no current before its first decision
.ic v(q)=0 v(qb)={vdd}

* next stage on both outputs
xbq ql q vdd 0 sg13g2_buf_1
xbqb qbl qb vdd 0 sg13g2_buf_1

.control
set num_threads=1

* results live in the first plot, so that every later run can set them
let offset_mv = 0
let alpha = 0
let trip_static_pct = 0
let trip_cm_low_pct = 0
let trip_cm_high_pct = 0
let trip_ramp_pct = 0
let trip_error_pct = 0
let tail_headroom_mv = 0
let supply_ua = 0
let release_kick_pct = 0
let cm_low_v = 0
let cm_high_v = 0
let ramp_mv_per_ns = 0
let trips = vector(5)
let span = 0.03
let steps = 9
let kick = 0
let reference = 0
let predicted = 0
let center = 0
let low = 0
let high = 0
let middle = 0
let dv_low = 0
let dv_high = 0
let top_low = 0
let top_high = 0
let dv_first = 0
let top_first = 0
let found_low = 0
let found_high = 0
let step = 0
let case = 1

* release alone, to see what the crossover does to the replica node
alterparam amp = 0
reset
save v(outp) v(outn) v(vrefp) v(vrefn)
tran 20p 21n 0 0.5n
let kick_diff = v(outp) - v(outn)
let reference_diff = v(vrefp) - v(vrefn)
let k_before = -1
let k_after = -1
let k_reference = -1
meas tran k_before find kick_diff at=4.9n
meas tran k_after find kick_diff at=20n
meas tran k_reference find reference_diff at=4.9n
if k_reference < 0.3
  echo error: reference not measured
  quit 1
end
if k_before > -0.15
  echo error: replica start point not measured
  quit 1
end
let kick = k_after - k_before
let reference = k_reference
let release_kick_pct = 100 * kick / reference

while case <= 4
  if case = 1
    alterparam dcm = 0
    alterparam ramp = 0
  end
  if case = 2
    alterparam dcm = -0.04
  end
  if case = 3
    alterparam dcm = 0.04
  end
  if case = 4
    alterparam dcm = 0
    alterparam ramp = 1
  end

  * one run at the nominal drive scales the search to this corner's node capacitance,
  * and the cases after the first search around its trip
  if case <> 2
    if case <> 3
      alterparam amp = 1
      reset
      save v(outp) v(outn) v(strobe)
      tran 20p 56n 0 0.5n
      let diff = v(outp) - v(outn)
      let c_strobe = -1
      let c_before = 1
      let c_after = -1
      meas tran c_strobe when v(strobe)=vhalf rise=1
      meas tran c_before find diff at=4.9n
      meas tran c_after find diff at=c_strobe
      if c_strobe < 50e-9
        echo error: strobe missing in case $&case
        quit 1
      end
      if c_after - c_before < 0.2
        echo error: replica step not measured in case $&case
        quit 1
      end
      let predicted = (reference - kick) / (c_after - c_before - kick)
    end
  end
  let center = predicted
  if case > 1
    let center = predicted * (1 + trips[1] / 100)
    let span = 0.015
    let steps = 8
  end
  let low = center * (1 - span)
  let high = center * (1 + span)
  let found_low = 0
  let found_high = 0

  let step = 0
  while step < steps
    let middle = (low + high) / 2
    alterparam amp = $&middle
    reset
    * reset forgets the save list
    save v(outp) v(outn) v(topp) v(topn) v(strobe) v(ql)
    + @n.xdut.xmt.nsg13_lv_pmos[vds] @n.xdut.xmt.nsg13_lv_pmos[vdss] i(vcomp)
    tran 20p 83n 0 0.5n
    let diff = v(outp) - v(outn)
    let top = v(topp) - v(topn)
    let t_strobe = -1
    let d_before = 1
    let d_strobe = -1
    let top_strobe = -1
    let decision = -1
    let held = -1
    meas tran t_strobe when v(strobe)=vhalf rise=1
    meas tran d_before find diff at=4.9n
    meas tran d_strobe find diff at=t_strobe
    let t_top = t_strobe - 0.2e-9
    meas tran top_strobe find top at=t_top
    meas tran decision find v(ql) at=80n
    meas tran held find v(ql) at=82.5n
    if t_strobe < 50e-9
      echo error: strobe missing
      quit 1
    end
    if d_strobe < -0.15
      echo error: replica step not measured
      quit 1
    end
    if top_strobe < -0.2
      echo error: top plates not measured
      quit 1
    end
    if decision < 0
      echo error: decision not read
      quit 1
    end
    if abs(held - decision) > vhalf
      echo error: latch lost the decision when the strobe fell
      quit 1
    end
    let dv = d_strobe - d_before

    if step = 0
      let dv_first = dv
      let top_first = top_strobe
    end
    if step = 1
      if case = 1
        let alpha = (top_strobe - top_first) / (dv - dv_first)
      end
    end

    * q high means inp was above inn, that is the step was larger than vref
    if decision > vhalf
      let high = middle
      let dv_high = dv
      let top_high = top_strobe
      let found_high = 1
    else
      let low = middle
      let dv_low = dv
      let top_low = top_strobe
      let found_low = 1
    end

    if case = 1
      if step = 0
        let t_tail = t_strobe + 0.2e-9
        let tail_vds = -1
        let tail_vdss = -1
        meas tran tail_vds find @n.xdut.xmt.nsg13_lv_pmos[vds] at=t_tail
        meas tran tail_vdss find @n.xdut.xmt.nsg13_lv_pmos[vdss] at=t_tail
        if tail_vdss < 0
          echo error: tail not measured
          quit 1
        end
        let tail_headroom_mv = 1e3 * (abs(tail_vds) - abs(tail_vdss))
        let supply = -1
        meas tran supply avg i(vcomp) from=45n to=54n
        if supply < 1e-6
          echo error: comparator supply current not measured
          quit 1
        end
        let supply_ua = 1e6 * supply
      end
    end
    if case = 2
      let cm = (v(outp) + v(outn)) / 2
      meas tran cm_at find cm at=t_strobe
      let cm_low_v = cm_at
    end
    if case = 3
      let cm = (v(outp) + v(outn)) / 2
      meas tran cm_at find cm at=t_strobe
      let cm_high_v = cm_at
    end
    if case = 4
      let t_slope = t_strobe - 5e-9
      meas tran d_slope find diff at=t_slope
      let ramp_mv_per_ns = 1e3 * (d_strobe - d_slope) / 5
    end
    let step = step + 1
  end

  if found_low = 0
    echo error: trip above the search range in case $&case
    quit 1
  end
  if found_high = 0
    echo error: trip below the search range in case $&case
    quit 1
  end
  let trips[case] = 100 * ((dv_low + dv_high) / 2 / reference - 1)
  if case = 1
    let offset_mv = 1e3 * (top_low + top_high) / 2
  end
  let case = case + 1
end

let trip_static_pct = trips[1]
let trip_cm_low_pct = trips[2]
let trip_cm_high_pct = trips[3]
let trip_ramp_pct = trips[4]
let trip_error_pct = abs(trips[1])
let case = 2
while case <= 4
  if abs(trips[case]) > trip_error_pct
    let trip_error_pct = abs(trips[case])
  end
  let case = case + 1
end

setplot const
print offset_mv
print alpha
print trip_static_pct
print trip_cm_low_pct
print trip_cm_high_pct
print trip_ramp_pct
print trip_error_pct
print tail_headroom_mv
print supply_ua
print release_kick_pct
print cm_low_v
print cm_high_v
print ramp_mv_per_ns
rusage time
.endc
.end
