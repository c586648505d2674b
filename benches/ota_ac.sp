* titrim OTA in its amplify-phase feedback: DC gain, phase margin, gain across the swing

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

* OTA with loop-break sources at its outputs; the top level crosses the inputs
Xota xn xp otap otan vcmfb ibias ibias_det vdd 0 vcmref lo hi titrim_ota
Vbreakp voutp otap dc 0 ac 0.5
Vbreakn voutn otan dc 0 ac -0.5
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

.control
set num_threads=1
save voutp voutn otap otan xp xn i(vbreakp) i(vbreakn)

* voltage injection, then current injection (Middlebrook)
ac dec 40 1 10g
let tv = -(otap - otan)/(voutp - voutn)
let aol = (otap - otan)/(xn - xp)
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 1 10g
let iy = -(i(vbreakp) - i(vbreakn))
let ix = 1 + iy
let ti = -iy/ix
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let adb = db(ac1.aol)
* loop gain and phase for the datasheet's plot
wrdata ota_loop.txt tdb tph
meas ac beta_gbw_hz when tdb=0
meas ac phase_at_ugf find tph at=beta_gbw_hz
meas ac dc_gain_db find adb at=10
meas ac gain_1meg find adb at=1e6
let pm_deg = 180 + phase_at_ugf
let beta_gbw_mhz = beta_gbw_hz/1e6
* open-loop unity-gain frequency, extrapolated from the gain at 1 MHz
let ugf_mhz = 10^(gain_1meg/20)
print dc_gain_db pm_deg beta_gbw_mhz ugf_mhz

* incremental gain at differential outputs out to +-0.6 V, CM loop closed
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = -0.5
* The lowest gain starts failing and is taken only when every swing point was measured.
* Vectors belong to the plot of each ac run, so the running figures live in shell variables.
set lowest = 1000
set measured = ( )
foreach d -0.6 -0.4 -0.2 0.2 0.4 0.6
  alter vswing dc = $d
  ac lin 1 10 10
  let g = db((otap - otan)/(xn - xp))
  let gnow = mean(g)
  echo "swing point $d V: gain $&gnow dB"
  if gnow > -1000
    set measured = ( $measured $d )
    if gnow < $lowest
      set lowest = "$&gnow"
    end
  end
end
set min_gain_swing_db = 0
if $#measured = 6
  set min_gain_swing_db = $lowest
end
echo "gain_swing_points = $#measured"
echo "min_gain_swing_db = $min_gain_swing_db"

.endc
.end
