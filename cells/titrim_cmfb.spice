* Switched-capacitor common-mode feedback for titrim_ota
.subckt titrim_cmfb outp outn vcm vcmfb p1 p1_n p2 p2_n vdd vss vcmref

* sense capacitors, top plate on the high-impedance control node
Xsensep vcmfb outp cap_cmim w=9.95u l=9.95u
Xsensen vcmfb outn cap_cmim w=9.95u l=9.95u

* refresh capacitors: charged to vcm - vcmref in p2, shared with the sense capacitors in p1
Xrefreshp toprp botrp cap_cmim w=7.02u l=7.02u
Xrefreshn toprn botrn cap_cmim w=7.02u l=7.02u

* p1: refresh capacitors across output and control node
Xop1np botrp p1 outp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ output side at 0.3 to 0.9 V needs both devices
Xop1pp botrp p1_n outp vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output side
Xop1nn botrn p1 outn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ output side
Xop1pn botrn p1_n outn vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output side
Xcp1p toprp p1 vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ control node near 0.35 V, NMOS alone
Xcp1n toprn p1 vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ control node

* p2: refresh capacitors to vcm and the reference gate voltage
Xop2np botrp p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ vcm side
Xop2pp botrp p2_n vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ vcm side
Xop2nn botrn p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ vcm side
Xop2pn botrn p2_n vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ vcm side
Xcp2p toprp p2 vcmref vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reference side
Xcp2n toprn p2 vcmref vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reference side

* estimated wire load of the control node
Cwire vcmfb vss 5f
.ends titrim_cmfb
