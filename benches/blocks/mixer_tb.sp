* I mixer with its transconductor: gain, IM2 and trim, IM3
.include circuits/mixer_i.spice
.param vdd=1.8
.param vamp=30m
.param flo=940e6 f1=970e6 f2=980e6 tlo={1/flo} tstart=1n
.csparam vamp_c={vamp}

vdd VDD 0 {vdd}

* two tones, differential at the gates through the balun's output coupling
vs1 s1 0 sin(0 {vamp} {f1})
vs2 vd s1 sin(0 {vamp} {f2})
esp srcp 0 vd 0 0.5
esn srcn 0 vd 0 -0.5
ccp srcp INP 2.3p
ccn srcn INN 2.3p

* LO: 0.5 V in the operating point, square wave from tstart
vlp1 lop1 0 pulse(0 1 {tstart} 50p 50p {tlo/2-50p} {tlo})
vlp2 lop2 lop1 pwl(0 0.5 {tstart} 0.5 {tstart+50p} 0)
rlp lop2 LOPIN 50
vln1 lon1 0 pulse(1 0 {tstart} 50p 50p {tlo/2-50p} {tlo})
vln2 lon2 lon1 pwl(0 -0.5 {tstart} -0.5 {tstart+50p} 0)
rln lon2 LONIN 50

* references
igm VDD IBGM 100u
ibc IBC 0 100u
ibd IBD 0 45u
ilo VDD IBLO 50u

* trim pins
vt6 t6s 0 dc 0
vt5 t5s 0 dc 0
vt4 t4s 0 dc 0
vt3 t3s 0 dc 0
vt2 t2s 0 dc 0
vt1 t1s 0 dc 0
vt0 t0s 0 dc 0
rt6 t6s T6 1k
rt5 t5s T5 1k
rt4 t4s T4 1k
rt3 t3s T3 1k
rt2 t2s T2 1k
rt1 t1s T1 1k
rt0 t0s T0 1k

xdut VDD 0 INP INN LOPIN LONIN BBP BBN IBGM IBC IBD IBLO T6 T5 T4 T3 T2 T1 T0 mixer_i

* baseband load
rbb BBP BBN 10k
cbb BBP BBN 1p

.save v(BBP) v(BBN) v(INP) v(INN) v(IBC) v(IBGM) v(IBLO) v(xdut.gate_p) v(xdut.gate_n) v(xdut.drain_p) v(xdut.drain_n)
.save @m.xdut.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1

* operating point at the LO crossing
op
let gate_dc = v(inp)
let lo_gate_cm = v(xdut.gate_p)
let bb_cm = (v(bbp)+v(bbn))/2
let drain_dc = v(xdut.drain_p)
let ib_core = v(ibc)
let gm_id_ma = 1000*@m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_margin = @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = @m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let boost_ma = 1000*abs(@m.xdut.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[id])
let unit_ua = 1e6*abs(@m.xdut.xcore.xcore.xmu5_0.msky130_fd_pr__pfet_01v8[id])
let unit_margin = abs(@m.xdut.xcore.xcore.xmu5_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcore.xmu5_0.msky130_fd_pr__pfet_01v8[vdsat])
let cross_switch_margin = @m.xdut.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vdsat]
let cross_switch_ma = 1000*@m.xdut.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[id]
let boost_margin = abs(@m.xdut.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
print gate_dc lo_gate_cm bb_cm drain_dc ib_core gm_id_ma gm_margin tail_margin boost_ma unit_ua unit_margin cross_switch_margin cross_switch_ma boost_margin
show m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8 m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xcore.xmbp.msky130_fd_pr__pfet_01v8 m.xdut.xcore.xcore.xmbd.msky130_fd_pr__pfet_01v8 m.xdut.xcore.xcore.xmu5_0.msky130_fd_pr__pfet_01v8 m.xdut.xcore.xcore.xmsp5.msky130_fd_pr__pfet_01v8 : id vgs vds vth vdsat

* two-tone transients at codes 0, +16, -16 and the nearest null code; windows 180 to 280 ns
* and 200 to 300 ns hold whole periods of every product, after the IB pin and LO bias settle
foreach case 0 1 2 3
  set tag = c0
  if $case = 1
    alter vt4 dc = 1.8
    set tag = p16
  end
  if $case = 2
    alter vt5 dc = 1.8
    alter vt6 dc = 1.8
    set tag = m16
  end
  if $case = 3
    set tag = null
  end
  tran 10p 300n 180n
  rusage trantime
  linearize v(bbp) v(bbn) v(inp) v(inn) v(xdut.gate_p) v(xdut.gate_n) v(xdut.drain_p) @m.xdut.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vdsat]
  let vo = v(bbp) - v(bbn)
  let ta = time[0,9999]
  let tb = time[2000,11999]

* The LO bias and the IB pin still drift slowly. The drift is taken as a straight
* line through the means of the two windows, which hold whole periods of every product and
* of the LO, and is taken out before the 10 MHz projection.
  let va = vo[0,9999]
  let vb = vo[2000,11999]
  let drift = (mean(vb) - mean(va))/(mean(tb) - mean(ta))
  let va = va - drift*(ta - mean(ta))
  let vb = vb - drift*(tb - mean(tb))
  let im2_re = 2*mean(va*cos(2*pi*10e6*ta))
  let im2_im = -2*mean(va*sin(2*pi*10e6*ta))
  let im2_re_late = 2*mean(vb*cos(2*pi*10e6*tb))
  let im2_im_late = -2*mean(vb*sin(2*pi*10e6*tb))
  let drift_v_per_us = 1e-6*drift
  echo "drift_v_per_us_$tag = $&drift_v_per_us"
  let im2_amp = sqrt(im2_re^2 + im2_im^2)
  let im2_late_amp = sqrt(im2_re_late^2 + im2_im_late^2)
  echo "im2_re_$tag = $&im2_re"
  echo "im2_im_$tag = $&im2_im"
  echo "im2_amp_$tag = $&im2_amp"
  echo "im2_late_amp_$tag = $&im2_late_amp"
  echo "im2_re_late_$tag = $&im2_re_late"
  echo "im2_im_late_$tag = $&im2_im_late"
  set re_$tag = "$&im2_re"
  set im_$tag = "$&im2_im"
  set amp_$tag = "$&im2_amp"
  if $case = 0
    let vg = (v(inp) - v(inn))[0,9999]
    let gate_amp = sqrt((2*mean(vg*cos(2*pi*970e6*ta)))^2 + (2*mean(vg*sin(2*pi*970e6*ta)))^2)
    let if30 = sqrt((2*mean(va*cos(2*pi*30e6*ta)))^2 + (2*mean(va*sin(2*pi*30e6*ta)))^2)
    let if40 = sqrt((2*mean(va*cos(2*pi*40e6*ta)))^2 + (2*mean(va*sin(2*pi*40e6*ta)))^2)
    let im3_20 = sqrt((2*mean(va*cos(2*pi*20e6*ta)))^2 + (2*mean(va*sin(2*pi*20e6*ta)))^2)
    let im3_50 = sqrt((2*mean(va*cos(2*pi*50e6*ta)))^2 + (2*mean(va*sin(2*pi*50e6*ta)))^2)
    let conv_gain_db = 20*log10(if30/gate_amp)
    let iip3_gate_v = gate_amp*sqrt(0.5*(if30 + if40)/max(im3_20, im3_50))
    let iip3_rfin_dbm = 20*log10(iip3_gate_v/0.03) - 40
    let vdc = mean(va)
    let vgd = (v(xdut.gate_p) - v(xdut.gate_n))[0,9999]
    let lo_gate_amp = vecmax(vgd)/2
    print gate_amp if30 if40 im3_20 im3_50 conv_gain_db iip3_gate_v iip3_rfin_dbm vdc lo_gate_amp
    set if30_c0 = "$&if30"
    set gate_amp_c0 = "$&gate_amp"

*   switch margin near the LO peak, where gate_p is within 5 % of its highest
    let near_peak = vgd gt 0.95*vecmax(vgd)
    let vds_q1 = (v(bbp) - v(xdut.drain_p))[0,9999]
    let q1_margin = vds_q1 - @m.xdut.xcore.xcore.xmq1.msky130_fd_pr__nfet_01v8[vdsat][0,9999]
    let peak_switch_margin = vecmin(q1_margin + 10*(1 - near_peak))
    let peak_gate = vecmax(v(xdut.gate_p)[0,9999])
    let peak_drain = vecmax(v(xdut.drain_p)[0,9999]*near_peak)
    let vds_q1_min = vecmin(vds_q1 + 10*(1 - near_peak))
    print peak_gate peak_drain vds_q1_min peak_switch_margin
  end
  if $case = 2

*   trim slope and the code nearest the null of the linear IM2 phasor
    let slope_re = ($re_p16 - $re_m16)/32
    let slope_im = ($im_p16 - $im_m16)/32
    let slope_mag = sqrt(slope_re^2 + slope_im^2)
    let null_code = -($re_c0*slope_re + $im_c0*slope_im)/slope_mag^2
    let code = floor(null_code + 0.5)
    let code = code - (code gt 63)*(code - 63) - (code lt -64)*(code + 64)
    let lin_re = $re_c0 + code*slope_re
    let lin_im = $im_c0 + code*slope_im
    let im2_linear_trimmed = sqrt(lin_re^2 + lin_im^2)
    let tp = code + 128*(code lt 0)
    let b0 = 1.8*(tp - 2*floor(tp/2))
    let b1 = 1.8*(floor(tp/2) - 2*floor(tp/4))
    let b2 = 1.8*(floor(tp/4) - 2*floor(tp/8))
    let b3 = 1.8*(floor(tp/8) - 2*floor(tp/16))
    let b4 = 1.8*(floor(tp/16) - 2*floor(tp/32))
    let b5 = 1.8*(floor(tp/32) - 2*floor(tp/64))
    let b6 = 1.8*floor(tp/64)
    set null_code = "$&null_code"
    set code = "$&code"
    set slope_re = "$&slope_re"
    set slope_im = "$&slope_im"
    set im2_linear_trimmed = "$&im2_linear_trimmed"
    alter vt0 dc = $&b0
    alter vt1 dc = $&b1
    alter vt2 dc = $&b2
    alter vt3 dc = $&b3
    alter vt4 dc = $&b4
    alter vt5 dc = $&b5
    alter vt6 dc = $&b6
  end
  setplot const
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0

* trim figures; IIP2 to RFIN takes 30 mV at the gates for -40 dBm
let im2_slope_uv_per_code = 1e6*sqrt(($slope_re)^2 + ($slope_im)^2)
let im2_slope_deg = 180/pi*ph($slope_re + j($slope_im))
let im2_c0_uv = 1e6*$amp_c0
let im2_c0_deg = 180/pi*ph($re_c0 + j($im_c0))
let axis_angle = ph($slope_re + j($slope_im)) - ph($re_c0 + j($im_c0))
let axis_error_deg = 180/pi*atan(abs(sin(axis_angle))/abs(cos(axis_angle)))
let im2_even_uv = 1e6*sqrt(($re_p16 + $re_m16)^2 + ($im_p16 + $im_m16)^2)/2
let im2_null_code = $null_code
let im2_trim_code = $code
let im2_linear_trimmed_uv = 1e6*$im2_linear_trimmed
let im2_trimmed_uv = 1e6*$amp_null
let trim_gain_db = 20*log10($amp_c0/$amp_null)
let iip2_rfin_dbm_c0 = 20*log10($if30_c0/$amp_c0) - 40
let iip2_rfin_dbm_trimmed = 20*log10($if30_c0/$amp_null) - 40
let iip2_rfin_dbm_half_lsb = 20*log10($if30_c0/(0.5*1e-6*im2_slope_uv_per_code)) - 40
let iip2_gate_v_c0 = $gate_amp_c0*$if30_c0/$amp_c0
let iip2_gate_v_trimmed = $gate_amp_c0*$if30_c0/$amp_null
print im2_slope_uv_per_code im2_slope_deg im2_c0_uv im2_c0_deg axis_error_deg im2_even_uv
print im2_null_code im2_trim_code im2_linear_trimmed_uv im2_trimmed_uv trim_gain_db
print iip2_rfin_dbm_c0 iip2_rfin_dbm_trimmed iip2_rfin_dbm_half_lsb iip2_gate_v_c0 iip2_gate_v_trimmed

.endc
.end
