* Detector integrator loop gain in the amplify phase
.param ci_unit_w=14.1u

* Supplies and references
vsup vdd 0 {vdd}
vcmsrc vcm 0 {vcm}
* 10 uA sinks standing for titrim_ota's ibias_det mirror
ibd ibias 0 10u
ibd2 ibias2 0 10u

* Amplifier under test, loop broken at its gates
xota gip gin outp outn ibias vdd 0 vcm titrim_det_ota
vgp gip 0 dc {vcm} ac 0.5
vgn gin 0 dc {vcm} ac -0.5

* Replica gate load on the returned nodes
xdummy aip ain dop don ibias2 vdd 0 vcm titrim_det_ota

* Output path: p2 gate and pn swap in series, then the integrating capacitors
xo1n outp vdd op1 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xo1p outp 0 op1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xo2n op1 vdd yp 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xo2p op1 0 yp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xo3n outn vdd on1 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xo3p outn 0 on1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xo4n on1 vdd yn 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xo4p on1 0 yn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcip yp xn cap_cmim w={ci_unit_w} l={ci_unit_w}
xcin yn xp cap_cmim w={ci_unit_w} l={ci_unit_w}
xcomp yn yp cp cn 0 vdd vdd 0 titrim_comparator

* Amplify-phase and input swap transmission gates in series at each summing node
xsw1 ain vdd wn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsw1p ain 0 wn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
xsw2 aip vdd wp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsw2p aip 0 wp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
xsx1 wn vdd xn 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsx1p wn 0 xn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsx2 wp vdd xp 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsx2p wp 0 xp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsw3 ain vdd tn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsw3p ain 0 tn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
xsw4 aip vdd tp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xsw4p aip 0 tp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u

* Sampling capacitors, 4 units per side, bottom plates held by the MDAC output or a reference
xct1 tp vcm cap_cmim w={ci_unit_w} l={ci_unit_w}
xct2 tp vcm cap_cmim w={ci_unit_w} l={ci_unit_w}
xct3 tp vcm cap_cmim w={ci_unit_w} l={ci_unit_w}
xct4 tp vcm cap_cmim w={ci_unit_w} l={ci_unit_w}
xct5 tn vcm cap_cmim w={ci_unit_w} l={ci_unit_w}
xct6 tn vcm cap_cmim w={ci_unit_w} l={ci_unit_w}
xct7 tn vcm cap_cmim w={ci_unit_w} l={ci_unit_w}
xct8 tn vcm cap_cmim w={ci_unit_w} l={ci_unit_w}

* DC paths that hold the summing nodes at vcm as the release switches do (open above 1 Hz)
ldp aip vcm 1e6
ldn ain vcm 1e6

.control
set num_threads=1
op
let out_cm = (v(outp)+v(outn))/2
echo "out_cm_v = $&out_cm"
let tail_v = v(xota.tail)
let vcasp_v = v(xota.vcaspn)
let fold_v = v(xota.foldn)
let sink_v = v(xota.sinkn)
let vbs_v = v(xota.vbp)
echo "tail_v = $&tail_v"
echo "vcasp_v = $&vcasp_v"
echo "sink_v = $&sink_v"
echo "fold_v = $&fold_v"
echo "vbp_v = $&vbs_v"
let supply_ua = -i(vsup)*1e6
echo "supply_ua = $&supply_ua"
ac dec 40 1k 10g
let loopgain = -(v(aip)-v(ain))/(v(gip)-v(gin))
let gain_db = db(loopgain)
let phase_deg = 180/PI*cph(loopgain)
let amp = (v(outp)-v(outn))/(v(gip)-v(gin))
let amp_db = db(amp)
meas ac dc_gain_db find amp_db at=1k
meas ac loop_dc_db find gain_db at=1k
meas ac ugf_hz when gain_db=0
meas ac phase_at_ugf find phase_deg when gain_db=0
let pm = 180 + phase_at_ugf
echo "pm_deg = $&pm"
.endc
.end
