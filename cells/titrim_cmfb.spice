* Switched-capacitor common-mode feedback for titrim_ota
.subckt titrim_cmfb outp outn vcm vcmfb p1 p1_n p2 p2_n vdd vss vcmref

* sense capacitors, top plate on the high-impedance control node
Xsensep vcmfb outp cap_cmim w=9.95u l=9.95u
Xsensen vcmfb outn cap_cmim w=9.95u l=9.95u

* refresh capacitors: charged to vcm - vcmref in p2, shared with the sense capacitors in p1
Xrefreshp toprp botrp cap_cmim w=7.02u l=7.02u
Xrefreshn toprn botrn cap_cmim w=7.02u l=7.02u

* Every switch is a transmission gate. The control node and the reference sit at 0.43 to 0.6 V,
* where a lone NMOS is hundreds of kilohms at ss_1v08_0c. Each gate is about 20 kohm there,
* 1.6 ns on the 81 fF refresh capacitor.

* p1: refresh capacitors across output and control node
Xop1np botrp p1 outp vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ output side
Xop1pp botrp p1_n outp vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half
Xop1nn botrn p1 outn vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ output side
Xop1pn botrn p1_n outn vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half
Xcp1np toprp p1 vcmfb vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ control node
Xcp1pp toprp p1_n vcmfb vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half
Xcp1nn toprn p1 vcmfb vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ control node
Xcp1pn toprn p1_n vcmfb vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half

* p2: refresh capacitors to vcm and the reference gate voltage
Xop2np botrp p2 vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ vcm side
Xop2pp botrp p2_n vcm vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half
Xop2nn botrn p2 vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ vcm side
Xop2pn botrn p2_n vcm vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half
Xcp2np toprp p2 vcmref vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference side
Xcp2pp toprp p2_n vcmref vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half
Xcp2nn toprn p2 vcmref vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ reference side
Xcp2pn toprn p2_n vcmref vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half

* estimated wire loads
Cwire vcmfb vss 5f
Cwtp toprp vss 3f
Cwtn toprn vss 3f
Cwbp botrp vss 3f
Cwbn botrn vss 3f
.ends titrim_cmfb
