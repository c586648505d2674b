* titrim OTA common-mode loop with the switched-capacitor CMFB in its p2 state

* supplies, references and bias
Vsupply vdd 0 {vdd}
Vrefp_src vrefp_s 0 {vrefp}
Vrefn_src vrefn_s 0 {vrefn}
Vcm_src vcm_s 0 {vcm}
Rrefp vrefp_s vrefp 100
Rrefn vrefn_s vrefn 100
Rcm vcm_s vcm 100
Crefp vrefp 0 1n
Crefn vrefn 0 1n
Ccm vcm 0 1n
Ibias vdd ibias 20u
* detector OTA bias diode as the load of ibias_det
Xdetdiode ibias_det ibias_det vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* amplify-phase control levels: s = 0 (C1 in feedback), D = 0 (C2 to vcm)
Rhi hi vdd 100
Rlo lo 0 100
Xmdac c1p c2p c1n c2n xp xn voutp voutn vrefp vrefn vcm lo
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi hi lo vdd 0 titrim_mdac

* OTA with common-mode loop-break sources at its outputs. Breaking there keeps the CMFB path
* and the path through the feedback capacitors and the input pair in one loop.
Xota xn xp otap otan vcmfb ibias ibias_det vdd 0 vcmref lo hi titrim_ota
Vbreakp voutp otap dc 0 ac 0.5
Vbreakn voutn otan dc 0 ac 0.5
Iinjp 0 voutp dc 0 ac 0
Iinjn 0 voutn dc 0 ac 0

* switched-capacitor CMFB in its p2 state
Xcmfb voutp voutn vcm vcmfb lo hi hi lo vdd 0 vcmref titrim_cmfb

* DC paths for the floating nodes, far below the band of interest.
* The CMFB's settled transfer (vcmfb = vcmref + output CM - vcm) sets its DC level.
* The summing nodes sit at vcm in common mode and follow the output difference, less the
* swing point set by Vswing, so the differential output settles at that point.
Ecmdc cmdc 0 vol='v(vcmref) + (v(voutp) + v(voutn))/2 - v(vcm)'
Rcmdc cmdc vcmfb 1e8 noisy=0
Vswing swing 0 dc 0
Edcp dcp 0 vol='v(vcm) + (v(voutp) - v(voutn) - v(swing))/2'
Edcn dcn 0 vol='v(vcm) - (v(voutp) - v(voutn) - v(swing))/2'
Rdcp dcp xp 1e8 noisy=0
Rdcn dcn xn 1e8 noisy=0
* keep the operating point away from the latched state with the input pair off
.nodeset v(xp)={vcm} v(xn)={vcm} v(voutp)={vcm} v(voutn)={vcm}

* loads: next stage 0.5 pF and detector residue capacitor 0.3 pF per side
Xnextp voutp vcm cap_cmim w=18.2u l=18.2u
Xnextn voutn vcm cap_cmim w=18.2u l=18.2u
Xdetp voutp vcm cap_cmim w=14.09u l=14.09u
Xdetn voutn vcm cap_cmim w=14.09u l=14.09u
* estimated trim bridge load on the summing nodes
Cbridgep xp 0 50f
Cbridgen xn 0 50f

.control
set num_threads=1
save voutp voutn otap otan i(vbreakp) i(vbreakn)

* voltage injection, then current injection (Middlebrook), both in common mode
ac dec 40 100 10g
let tv = -(otap + otan)/(voutp + voutn)
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 40 100 10g
let iy = -(i(vbreakp) + i(vbreakn))
let ix = 1 + iy
let ti = -iy/ix
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac cm_ugf_hz when tdb=0
meas ac phase_at_ugf find tph at=cm_ugf_hz
meas ac cm_gain_db find tdb at=1e3
let pm_deg = 180 + phase_at_ugf
let cm_ugf_mhz = cm_ugf_hz/1e6
print pm_deg cm_ugf_mhz cm_gain_db
print tdb[0] tph[0] tdb[80] tph[80] tdb[160] tph[160] tdb[200] tph[200]
.endc
.end
