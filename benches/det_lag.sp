* Detector input sampling lag: capacitor voltage just after p1e opens, against the source sine
.param ratio_steps=16
.param det_offset_mv=10

* Supply ramp and references (the reference buffer and its decoupling stand outside)
vsup vdd 0 pwl(0 0 50n {vdd})
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
vcs vcm_src 0 {vcm}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10
rcs vcm_src vcm 10
crp vrefp 0 100p
crn vrefn 0 100p
ccs vcm 0 100p
* 10 uA sink standing for titrim_ota's ibias_det mirror
ibd ibias 0 10u

* Stimulus from tests/cases/detector_stimulus.py, one file per ratio error
.if (ratio_steps == -16)
.model stimfile filesource (file="$ROOT/tests/cases/detector_m16.pwl" amploffset=[0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.elseif (ratio_steps == 16)
.model stimfile filesource (file="$ROOT/tests/cases/detector_p16.pwl" amploffset=[0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.else
.model stimfile filesource (file="$ROOT/tests/cases/detector_no_such_ratio.pwl" amploffset=[0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.endif
astim [vinp_s vinn_s voutp_s voutn_s d_hi_s d_lo_s pn_s wrst_s wrst_n_s] stimfile

* Input: vs fed from vin through 200 ohm (the bootstrapped switch comes later)
rinp vinp_s vsp 200
rinn vinn_s vsn 200

* Residue through 100 ohm, with the 10 mV detector offset added in series
vofp voutp_o voutp_s dc {det_offset_mv/2000}
vofn voutn_o voutn_s dc {-det_offset_mv/2000}
rvop voutp_o voutp 100
rvon voutn_o voutn 100

* Logic lines through 100 ohm
rdhi d_hi_s d_hi 100
rdlo d_lo_s d_lo 100
rpn pn_s pn 100
rwr wrst_s wrst 100
rwrn wrst_n_s wrst_n 100

* Clock phases, 100 ps edges, through 100 ohm
vp1 p1_s 0 pulse(0 {vdd} 1n 0.1n 0.1n 49.8n 100n)
vp1n p1_n_s 0 pulse({vdd} 0 1n 0.1n 0.1n 49.8n 100n)
vp1e p1e_s 0 pulse(0 {vdd} 1n 0.1n 0.1n 49.1n 100n)
vp1en p1e_n_s 0 pulse({vdd} 0 1n 0.1n 0.1n 49.1n 100n)
vp2 p2_s 0 pulse(0 {vdd} 52.5n 0.1n 0.1n 45.9n 100n)
vp2n p2_n_s 0 pulse({vdd} 0 52.5n 0.1n 0.1n 45.9n 100n)
vdl dlat_s 0 pulse(0 {vdd} 98.5n 0.1n 0.1n 51.4n 100n)
vdln dlat_n_s 0 pulse({vdd} 0 98.5n 0.1n 0.1n 51.4n 100n)
rp1 p1_s p1 100
rp1n p1_n_s p1_n 100
rp1e p1e_s p1e 100
rp1en p1e_n_s p1e_n 100
rp2 p2_s p2 100
rp2n p2_n_s p2_n 100
rdl dlat_s dlat 100
rdln dlat_n_s dlat_n 100

xdet vsp vsn voutp voutn vrefp vrefn vcm d_hi d_lo pn p1 p1_n p1e p1e_n p2 p2_n dlat dlat_n wrst wrst_n
+ ibias det_bit vdd 0 titrim_detector

* Logic input on det_bit
xlp det_in det_bit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xln det_in det_bit 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

.csparam steps={ratio_steps}
.save v(vinp_s) v(vinn_s) v(xdet.binp) v(xdet.binn) v(xdet.tp) v(xdet.tn)
.tran 0.1n 2.01u

.control
set num_threads=1
run
echo "steps = $&steps"
let vin = v(vinp_s) - v(vinn_s)
let vcap = v(xdet.binp) - v(xdet.tp) - v(xdet.binn) + v(xdet.tn)
let lagsum = 0
let weight = 0
let c = 3
while c < 20
  let t0 = c*100e-9 + 50.2e-9
  let ta = t0 - 0.1e-9
  let tb = t0 + 0.1e-9
  let t1 = c*100e-9 + 50.5e-9
  meas tran v0 find vin at=$&t0
  meas tran va find vin at=$&ta
  meas tran vb find vin at=$&tb
  meas tran vc find vcap at=$&t1
  let slope = (vb - va)/0.2e-9
  let lag = (v0 - vc)/slope
  let lagps = lag*1e12
  echo "cycle $&c slope $&slope lag_ps $&lagps"
  let lagsum = lagsum + lag*slope*slope
  let weight = weight + slope*slope
  let c = c + 1
end
let track_lag_ps = lagsum/weight*1e12
echo "track_lag_ps = $&track_lag_ps"
.endc
.end
