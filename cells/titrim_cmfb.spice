* Switched-capacitor common-mode feedback for titrim_ota
.subckt titrim_cmfb outp outn vcm vcmfb p1 p1_n p2 p2_n vdd vss vcmref

* sense capacitors, top plate on the high-impedance control node
Xsensep vcmfb outp cap_cmim w=9.95u l=9.95u
Xsensen vcmfb outn cap_cmim w=9.95u l=9.95u

* refresh capacitors: charged to vcm - vcmref in p2, shared with the sense capacitors in p1
* They are four times the sense capacitors, so each p1 removes about two thirds of the common-mode
* error and the output reaches vcm within three cycles of a cold start.
Xrefreshp toprp botrp cap_cmim w=19.86u l=19.86u
Xrefreshn toprn botrn cap_cmim w=19.86u l=19.86u

* Every switch is a transmission gate. The control node and the reference sit at 0.43 to 0.6 V,
* where a lone NMOS is hundreds of kilohms at ss_1v08_0c. A 2/4 um gate is about 20 kohm there, and
* these are 1.5 times wider, about 9 ns on the 650 fF refresh capacitor.
* Give the gates on the control node and the reference a 3:4 NMOS to PMOS width. Their charge then
* nearly cancels near 0.5 V, where a 1:2 gate left about 4 mV of offset on the control node.

* p1: refresh capacitors across output and control node
Xop1np botrp p1 outp vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ output side
Xop1pp botrp p1_n outp vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half
Xop1nn botrn p1 outn vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ output side
Xop1pn botrn p1_n outn vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half
Xcp1np toprp p1 vcmfb vss sg13_lv_nmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u $ control node
Xcp1pp toprp p1_n vcmfb vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half
Xcp1nn toprn p1 vcmfb vss sg13_lv_nmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u $ control node
Xcp1pn toprn p1_n vcmfb vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half

* p2: refresh capacitors to vcm and the reference gate voltage
Xop2np botrp p2 vcm vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ vcm side
Xop2pp botrp p2_n vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half
Xop2nn botrn p2 vcm vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ vcm side
Xop2pn botrn p2_n vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half
Xcp2np toprp p2 vcmref vss sg13_lv_nmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u $ reference side
Xcp2pp toprp p2_n vcmref vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half
Xcp2nn toprn p2 vcmref vss sg13_lv_nmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u $ reference side
Xcp2pn toprn p2_n vcmref vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ PMOS half

* estimated wire loads
Cwire vcmfb vss 5f
Cwtp toprp vss 3f
Cwtn toprn vss 3f
Cwbp botrp vss 3f
Cwbn botrn vss 3f
.ends titrim_cmfb
