* titrim input-referred noise, amplify phase from .noise plus sampling kT/C

* supplies, references and bias; the reference buffer's noise is not the stage's
Vsupply vdd 0 {vdd}
Vrefp_src vrefp_s 0 {vrefp}
Vrefn_src vrefn_s 0 {vrefn}
Vcm_src vcm_s 0 {vcm}
Rrefp vrefp_s vrefp 100 noisy=0
Rrefn vrefn_s vrefn 100 noisy=0
Rcm vcm_s vcm 100 noisy=0
Crefp vrefp 0 1n
Crefn vrefn 0 1n
Ccm vcm 0 1n
Ibias vdd ibias 20u
* detector OTA bias diode as the load of ibias_det
Xdetdiode ibias_det ibias_det vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* amplify-phase control levels: s = 0 (C1 in feedback), D = 0 (C2 to vcm)
Rhi hi vdd 100 noisy=0
Rlo lo 0 100 noisy=0
Xmdac c1p c2p c1n c2n xp xn voutp voutn vrefp vrefn vcm lo
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi hi lo vdd 0 titrim_mdac

* OTA with loop-break sources at its outputs; the top level crosses the inputs
Xota xn xp otap otan vcmfb ibias ibias_det vdd 0 vcmref lo hi titrim_ota
Vbreakp voutp otap dc 0
Vbreakn voutn otan dc 0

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

* one 1 pF capacitor alone, to read the corner's capacitor value, and the temperature
Xcref cref 0 cap_cmim w=25.76u l=25.76u
Vcref cref 0 dc 0 ac 1
Btemp celsius 0 v=temper

.control
set num_threads=1
set sqrnoise

* amplify phase: total differential output noise over frequency, divided by the gain of 2
noise v(voutp,voutn) vcref dec 20 1k 10g
setplot noise2
let ota_uv = 1e6*sqrt(onoise_total)/2
set ota_uv = "$&ota_uv"

* capacitor value and summing-node parasitic at this corner:
* input device, junctions of the vcm and reset switches, 50 fF trim bridge and 30 fF wiring
op
let csw = @n.xmdac.xtpn.nsg13_lv_nmos[cdd] + @n.xmdac.xtpp.nsg13_lv_pmos[cdd] + @n.xmdac.xrpxn.nsg13_lv_nmos[css] + @n.xmdac.xrpxp.nsg13_lv_pmos[css]
let cpar = @n.xota.x1a.nsg13_lv_nmos[cgg] + csw + 80f
set cpar = "$&cpar"
let kt = 1.380649e-23*(273.15 + v(celsius))
set kt = "$&kt"
ac lin 1 1meg 1meg
let cunit = mag(i(vcref))/(2*pi*1e6)
let ctot = 2*cunit + $cpar

* differential sampling noise of both sides, referred to the input
let ktc_uv = 1e6*sqrt(2*$kt*ctot/(2*cunit)^2)
let ota_uv = $ota_uv
let vin_rms_uv = sqrt(ota_uv^2 + ktc_uv^2)
let cpar_ff = $cpar*1e15
let cunit_ff = cunit*1e15
print cunit_ff cpar_ff ktc_uv ota_uv vin_rms_uv
.endc
.end
