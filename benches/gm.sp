gm slice with its cmfb and a node-2 load, intrinsic gain at the output common mode and 25 mV below it, gm and headroom at codes 0 and 63

.param code=63
.param rdiff=1e12

vsupply vdd 0 {vdd}
vdut vdd vdd_dut 0
vcmfb vdd vdd_cm 0

* dac from the 10 ua bench reference at .param code
.include dac_code.inc

* bias
xbias vdd 0 idac vbp vbpc vbn vbnc bias

* differential input about vcm through 1 kohm per side
vcm cm 0 0.32
vin inp_s cm dc 0 ac 0.5
ein inn_s cm cm inp_s 1
rsp inp_s inp 1k
rsn inn_s inn 1k

* slice under test, output current sensed before the node; its cmfb has its own
* reference, moved 25 mV down for the trough of a 100 mVpp output
vcmd cmd 0 0.32
xdut vdd_dut 0 inp inn outp outn vbp vbpc vbnc vbn vcmc gm_slice
xcm vdd_cm 0 np nn cmd vcmc vbp cmfb
vsensep outp np 0
vsensen outn nn 0

* node-2 load, one 1 pf cap and three slice inputs per side
xcp np 0 cap_cmim w=25.8u l=25.8u
xcn nn 0 cap_cmim w=25.8u l=25.8u
xl1 vdd 0 np nn lp ln vbp vbpc vbnc vbn vcl1 gm_slice
xl2 vdd 0 np nn lp ln vbp vbpc vbnc vbn vcl2 gm_slice
xl3 vdd 0 np nn lp ln vbp vbpc vbnc vbn vcl3 gm_slice
xcl1 vdd 0 lp ln cm vcl1 vbp cmfb
xcl2 vdd 0 lp ln cm vcl2 vbp cmfb
xcl3 vdd 0 lp ln cm vcl3 vbp cmfb
xclp lp 0 cap_cmim w=25.8u l=25.8u
xcln ln 0 cap_cmim w=25.8u l=25.8u

* differential load, open except for the large-signal gm sweep
rdl np nn {rdiff}

.control
set num_threads=1
let gain_db = 1e3
let ha = 1e3
let hb = 1e3
let hc = 1e3
let hs = 1e3
let fails = 0
let gain63_db = 0
let gain0_db = 0
let gain63_trough_db = 0
let gain0_trough_db = 0
let hat = 1e3
let hbt = 1e3
let hct = 1e3
let hst = 1e3
let gm63_us = 0
let gm0_us = 0
let gm_phase63_deg = 0
let gm_phase0_deg = 0
let i_slice_ua = 0
let i_cmfb_ua = 0
let i_tail_a_ua = 0
let i_tail_b_ua = 0
let i_branch_ua = 0
let i_sink_ua = 0
let i_steer_ua = 0
let cm63_mv = 0
let cm0_mv = 0
let cm63_trough_mv = 0
let cm0_trough_mv = 0
let ls = 0
let ss = 0
let gm32_us = 0
let gm32_dc_us = 0
let gm_ls_error_pct = 0
let gm_phase32_deg = 0

foreach code 63 0
  if $code = 63
    alterparam code=63
  else
    alterparam code=0
  end
  reset

  foreach trough 0 1
    if $trough = 1
      alter vcmd dc = 0.295
    else
      alter vcmd dc = 0.32
    end

    op
    let tail_a = 1e3*(abs(@n.xdut.xmta1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmta1.nsg13_lv_pmos[vdss]))
    let tail_b = 1e3*(abs(@n.xdut.xmtb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmtb.nsg13_lv_pmos[vdss]))
    let casc = 1e3*(@n.xdut.xmkp.nsg13_lv_nmos[vds] - @n.xdut.xmkp.nsg13_lv_nmos[vdss])
    let sink = 1e3*(@n.xdut.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xmfp.nsg13_lv_nmos[vdss])
    let cm_mv = 1e3*(v(np) + v(nn))/2
    if $trough = 1
      let hat = min(hat, tail_a)
      let hbt = min(hbt, tail_b)
      let hct = min(hct, casc)
      let hst = min(hst, sink)
      let cm{$code}_trough_mv = cm_mv
    else
      let ha = min(ha, tail_a)
      let hb = min(hb, tail_b)
      let hc = min(hc, casc)
      let hs = min(hs, sink)
      let cm{$code}_mv = cm_mv
    end

    ac lin 1 1 1
    let g = db(v(np) - v(nn))
    let gv = g
    if gv < 20
      let fails = fails + 1
    end
    if gv > 120
      let fails = fails + 1
    end
    let gain_db = min(gain_db, gv)
    if $trough = 1
      let gain{$code}_trough_db = gv
    else
      let gain{$code}_db = gv
    end
  end

  alter vcmd dc = 0.32
  ac lin 1 15meg 15meg
  let gm = i(vsensep) - i(vsensen)
  let gm_us = 1e6*mag(gm)
  let ph = 180/pi*cph(gm)
  if $code = 63
    let gm63_us = gm_us
    let gm_phase63_deg = ph
  else
    let gm0_us = gm_us
    let gm_phase0_deg = ph
  end
end

* reset code, gm, current and large-signal error
alterparam code=32
alterparam rdiff=1k
reset
op
let i_slice_ua = 1e6*i(vdut)
let i_cmfb_ua = 1e6*i(vcmfb)
let i_tail_a_ua = 4e6*abs(@n.xdut.xmta1.nsg13_lv_pmos[ids])
let i_tail_b_ua = 1e6*abs(@n.xdut.xmtb.nsg13_lv_pmos[ids])
let i_branch_ua = 1e6*abs(@n.xdut.xmcp.nsg13_lv_pmos[ids])
let i_sink_ua = 1e6*(@n.xdut.xmfp.nsg13_lv_nmos[ids] + @n.xdut.xmgp.nsg13_lv_nmos[ids])
let i_steer_ua = 1e6*@n.xdut.xmgp.nsg13_lv_nmos[ids]
dc vin -0.0425 0.0425 0.0425
let idiff = (v(np) - v(nn))/1k
let ls = (idiff[2] - idiff[0])/0.085
dc vin -0.0005 0.0005 0.0005
let idiff = (v(np) - v(nn))/1k
let ss = (idiff[2] - idiff[0])/0.001
let gm32_dc_us = 1e6*ss
let gm_ls_error_pct = 100*(ls/ss - 1)
if ss < 10u
  let fails = fails + 1
end

alterparam rdiff=1e12
reset
ac lin 1 15meg 15meg
let gm = i(vsensep) - i(vsensen)
let gm32_us = 1e6*mag(gm)
let gm_phase32_deg = 180/pi*cph(gm)

let headroom_tail_a_mv = ha
let headroom_tail_b_mv = hb
let headroom_cascode_mv = hc
let headroom_sink_mv = hs
let headroom_tail_a_trough_mv = hat
let headroom_tail_b_trough_mv = hbt
let headroom_cascode_trough_mv = hct
let headroom_sink_trough_mv = hst
print gain63_db gain0_db gain63_trough_db gain0_trough_db
print gm63_us gm0_us gm_phase63_deg gm_phase0_deg cm63_mv cm0_mv cm63_trough_mv cm0_trough_mv
print i_slice_ua i_cmfb_ua i_tail_a_ua i_tail_b_ua i_branch_ua i_sink_ua i_steer_ua
print gm32_us gm32_dc_us gm_ls_error_pct gm_phase32_deg
print headroom_tail_a_mv headroom_tail_b_mv headroom_cascode_mv headroom_sink_mv
print headroom_tail_a_trough_mv headroom_tail_b_trough_mv headroom_cascode_trough_mv headroom_sink_trough_mv
if fails > 0
  echo "gm bench: $&fails figures out of range, run void"
  quit 1
end
print gain_db
rusage time
.endc
.end
