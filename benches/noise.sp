* titrim input-referred noise: the sampled charge in p1 and the amplify phase in p2, both from .noise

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

* amplify phase (p2)

* control levels: s = 0 (C1 in feedback), D = 0 (C2 to vcm) until the control section selects D = +1
Rhi hi vdd 100 noisy=0
Rlo lo 0 100 noisy=0
Edzero dzero 0 vdd 0 1
Edzero_n dzero_n 0 vdd 0 0
Edhigh dhigh 0 vdd 0 0
Edhigh_n dhigh_n 0 vdd 0 1
Xmdac c1p c2p c1n c2n xp xn voutp voutn vrefp vrefn vcm lo
+ hi lo lo hi lo hi lo hi lo hi dhigh dhigh_n lo hi dzero dzero_n vdd 0 titrim_mdac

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
* estimated trim array loads, one per side: 0.3 pF of units and switch junctions on each bottom plate,
* and the 7 fF bridge capacitor in series with the units (half on each bottom plate) to the summing node
Cu1p c1p 0 0.3p
Cu2p c2p 0 0.3p
Cbxp xp bridgep 7f
Cbap bridgep c1p 150f
Cbbp bridgep c2p 150f
Cwbp bridgep 0 20f
Cu1n c1n 0 0.3p
Cu2n c2n 0 0.3p
Cbxn xn bridgen 7f
Cban bridgen c1n 150f
Cbbn bridgen c2n 150f
Cwbn bridgen 0 20f
* DC path for the floating bridge nodes only
Rbdp bridgep vcm 1e9 noisy=0
Rbdn bridgen vcm 1e9 noisy=0


* sampling phase (p1)
* A second copy of the stage, on its own references and bias so that no noise passes between the two.
* The bottom plates track the input through their bootstrapped switches, the summing nodes sit at vcm
* through the boosted release switches, and the OTA is in reset, off the summing nodes.
Vcm1_src vcm1_s 0 {vcm}
Rcm1 vcm1_s vcm1 100 noisy=0
Ccm1 vcm1 0 1n
Vrefp1_src vrefp1_s 0 {vrefp}
Vrefn1_src vrefn1_s 0 {vrefn}
Rrefp1 vrefp1_s vrefp1 100 noisy=0
Rrefn1 vrefn1_s vrefn1 100 noisy=0
Crefp1 vrefp1 0 1n
Crefn1 vrefn1 0 1n
Ibias1 vdd ibias1 20u
Xdetdiode1 ibias1_det ibias1_det vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* input at mid-scale from the driver's 100 ohm. Keep its noise on: a noiseless part of the sampling
* path's resistance would take its share out of the sampled kT/C.
Vinp1_src vinp1_s 0 {vcm}
Vinn1_src vinn1_s 0 {vcm}
Rinp1 vinp1_s vinp1 100
Rinn1 vinn1_s vinn1 100

Xb1p vinp1 c1p1 hi lo vdd 0 titrim_bootstrap scale=1
Xb2p vinp1 c2p1 hi lo vdd 0 titrim_bootstrap scale=1
Xb1n vinn1 c1n1 hi lo vdd 0 titrim_bootstrap scale=1
Xb2n vinn1 c2n1 hi lo vdd 0 titrim_bootstrap scale=1
Xboost hi lo vcm1 rel1 vdd 0 titrim_booster
* A DC solution cannot hold the charge that the boost capacitors carry in p1, so a noiseless source across
* each one stands for it: vdd, as each capacitor is charged while its phase is low.
Vboot1p xb1p.top xb1p.bottom dc {vdd}
Vboot2p xb2p.top xb2p.bottom dc {vdd}
Vboot1n xb1n.top xb1n.bottom dc {vdd}
Vboot2n xb2n.top xb2n.bottom dc {vdd}
Vboostrel xboost.top xboost.bottom dc {vdd}

* every feedback and DAC switch open
Xmdac1 c1p1 c2p1 c1n1 c2n1 xp1 xn1 voutp1 voutn1 vrefp1 vrefn1 vcm1 rel1
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdd 0 titrim_mdac
Xota1 xn1 xp1 voutp1 voutn1 vcmfb1 ibias1 ibias1_det vdd 0 vcmref1 hi lo titrim_ota
Xcmfb1 voutp1 voutn1 vcm1 vcmfb1 hi lo lo hi vdd 0 vcmref1 titrim_cmfb

Xnextp1 voutp1 vcm1 cap_cmim w=18.2u l=18.2u
Xnextn1 voutn1 vcm1 cap_cmim w=18.2u l=18.2u
Xdetp1 voutp1 vcm1 cap_cmim w=14.09u l=14.09u
Xdetn1 voutn1 vcm1 cap_cmim w=14.09u l=14.09u
Cu1p1 c1p1 0 0.3p
Cu2p1 c2p1 0 0.3p
Cbxp1 xp1 bridgep1 7f
Cbap1 bridgep1 c1p1 150f
Cbbp1 bridgep1 c2p1 150f
Cwbp1 bridgep1 0 20f
Cu1n1 c1n1 0 0.3p
Cu2n1 c2n1 0 0.3p
Cbxn1 xn1 bridgen1 7f
Cban1 bridgen1 c1n1 150f
Cbbn1 bridgen1 c2n1 150f
Cwbn1 bridgen1 0 20f
Rbdp1 bridgep1 vcm1 1e9 noisy=0
Rbdn1 bridgen1 vcm1 1e9 noisy=0

* Sampled charge, referred to the input: the p2 residue is -Q/C1 and its signal gain is (C1 + C2)/C1,
* so each side's input-referred sample is (vc1 + vc2)/2 - vx (1 + Cp/(C1 + C2)). The parasitic
* ratio is set in the control section from the operating point. This source senses only.
.param cpratio=0.1
Esample sample 0 vol='(v(c1p1) + v(c2p1) - v(c1n1) - v(c2n1))/2 - (1 + cpratio)*(v(xp1) - v(xn1))'

* one 1 pF capacitor alone, to read the corner's capacitor value, and the temperature
Xcref cref 0 cap_cmim w=25.76u l=25.76u
Vcref cref 0 dc 0 ac 1
Btemp celsius 0 v=temper

.control
set num_threads=1
set sqrnoise

* summing-node parasitic of the p1 copy: input device, release switch junction, 30 fF wiring
* and the trim bridge's share to ground
op
ac lin 1 1meg 1meg
let cunit = mag(i(vcref))/(2*pi*1e6)
setplot op1
let cpar = @n.xota1.x1a.nsg13_lv_nmos[cgg] + @n.xmdac1.xtpn.nsg13_lv_nmos[cdd] + 30f + 7f*20/327
let ratio = cpar/(2*ac1.cunit)
alterparam cpratio = $&ratio
let cpar_ff = 1e15*cpar
let cunit_ff = 1e15*ac1.cunit
set cpar_ff = "$&cpar_ff"
set cunit_ff = "$&cunit_ff"
reset

* Each figure is read from the plot that its own noise run leaves current, and every plot is then
* destroyed, so a run that fails leaves no earlier total behind to be read in its place.

* Sampled part, 1 kHz to 100 GHz. Opening the release switch freezes the summing-node charge over its
* whole bandwidth, and the switch networks' poles reach a few GHz, so the band runs well beyond them.
noise v(sample) vcref dec 20 1k 100g
let sampled_uv = 1e6*sqrt(onoise_total)
set sampled_uv = "$&sampled_uv"
destroy all

* Amplify phase, 1 kHz to 10 GHz, the differential output divided by the stage gain of 2. The OTA is not
* auto-zeroed, so its flicker noise stays in every sample; below 1 kHz it drifts more slowly than the
* trim loop's 4096-cycle window, which sees it as offset. The closed loop has no pole above a few GHz.
noise v(voutp,voutn) vcref dec 20 1k 10g
let amplify_zero_uv = 1e6*sqrt(onoise_total)/2
set amplify_zero_uv = "$&amplify_zero_uv"
destroy all

* Run the amplify phase again with D = +1 and keep the worse. C2 then reaches the references through
* single devices instead of the transmission gates at vcm, and neither case is the noisier at every
* corner. D = -1 uses the same devices with the sides swapped.
alter @edzero[gain] = 0
alter @edzero_n[gain] = 1
alter @edhigh[gain] = 1
alter @edhigh_n[gain] = 0
noise v(voutp,voutn) vcref dec 20 1k 10g
let amplify_high_uv = 1e6*sqrt(onoise_total)/2
set amplify_high_uv = "$&amplify_high_uv"
destroy all

let cunit_ff = $cunit_ff
let cpar_ff = $cpar_ff
let sampled_uv = $sampled_uv
let amplify_zero_uv = $amplify_zero_uv
let amplify_high_uv = $amplify_high_uv
* benches/noise_total.py keeps the worse amplify case and adds the sampled part
print cunit_ff cpar_ff sampled_uv amplify_zero_uv amplify_high_uv
.endc
.end
