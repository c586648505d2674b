* titrim MDAC: flip-around 1.5-bit stage with swappable capacitors
.subckt titrim_mdac vsp vsn c1p c2p c1n c2n xp xn voutp voutn vrefp vrefn vcm
+ p1 p1_n p1e p1e_n f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n vdd vss

* sampling and feedback capacitors, 1 pF each, top plate on the summing node
Xc1p xp c1p cap_cmim w=25.76u l=25.76u
Xc2p xp c2p cap_cmim w=25.76u l=25.76u
Xc1n xn c1n cap_cmim w=25.76u l=25.76u
Xc2n xn c2n cap_cmim w=25.76u l=25.76u

* p1: bottom plates track the bootstrapped input; both paths are identical so their charge matches.
* Both halves of these gates are weak near 0.6 V at 1.2 V, and at 8 um the bottom plate lagged the
* input by 0.7 ns, a 5 mV residue error on a full-scale 1 MHz sine.
Xs1pn c1p p1 vsp vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ wide, so the bottom plate lags the input by about 0.2 ns on 1.3 pF near mid-supply
Xs1pp c1p p1_n vsp vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half, twice the NMOS width
Xs2pn c2p p1 vsp vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ same as the other paths
Xs2pp c2p p1_n vsp vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half, twice the NMOS width
Xs1nn c1n p1 vsn vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ same as the other paths
Xs1np c1n p1_n vsn vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half, twice the NMOS width
Xs2nn c2n p1 vsn vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ same as the other paths
Xs2np c2n p1_n vsn vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half, twice the NMOS width

* p1e: summing nodes to vcm; opening them sets the sampling instant
Xtpn xp p1e vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ sets the common mode only; the OTA reset holds the difference
Xtpp xp p1e_n vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u $ PMOS half cancels most of the NMOS channel charge
Xtnn xn p1e vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ sets the common mode only; the OTA reset holds the difference
Xtnp xn p1e_n vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u $ PMOS half cancels most of the NMOS channel charge

* p1e: OTA in unity feedback, so that p2 starts from a balanced OTA at zero residue.
* Opening these with the vcm switches keeps the sampled charge free of the OTA offset.
* Each is a T switch: in p2 its middle node sits at vcm, next to the summing node's own
* voltage, so no leakage proportional to the residue reaches the summing node.
Xrpon voutp p1e rmp vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ output half of the T switch
Xrpop voutp p1e_n rmp vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half
Xrpxn rmp p1e xp vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ summing-node half of the T switch
Xrpxp rmp p1e_n xp vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half
Xrpmn rmp p1e_n vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ holds the middle node at vcm while open
Xrpmp rmp p1e vcm vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half
Xrnon voutn p1e rmn vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ output half of the T switch
Xrnop voutn p1e_n rmn vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half
Xrnxn rmn p1e xn vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ summing-node half of the T switch
Xrnxp rmn p1e_n xn vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=6.96p as=8.12p pd=51.48u ps=60.06u $ PMOS half
Xrnmn rmn p1e_n vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ holds the middle node at vcm while open
Xrnmp rmn p1e vcm vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half

* p2: feedback and DAC switches, one set per capacitor
Xf1pn c1p f1 voutp vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf1pp c1p f1_n voutp vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u $ PMOS half
Xh1p c1p h1_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xl1p c1p l1 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xz1pn c1p z1 vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ vcm needs both devices
Xz1pp c1p z1_n vcm vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS half
Xf2pn c2p f2 voutp vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf2pp c2p f2_n voutp vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u $ PMOS half
Xh2p c2p h2_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xl2p c2p l2 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xz2pn c2p z2 vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ vcm needs both devices
Xz2pp c2p z2_n vcm vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS half
Xf1nn c1n f1 voutn vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf1np c1n f1_n voutn vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u $ PMOS half
Xh1n c1n h1 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xl1n c1n l1_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xz1nn c1n z1 vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ vcm needs both devices
Xz1np c1n z1_n vcm vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS half
Xf2nn c2n f2 voutn vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf2np c2n f2_n voutn vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u $ PMOS half
Xh2n c2n h2 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xl2n c2n l2_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xz2nn c2n z2 vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ vcm needs both devices
Xz2np c2n z2_n vcm vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS half

* estimated wire loads
Cwxp xp vss 30f
Cwop voutp vss 30f
Cwxn xn vss 30f
Cwon voutn vss 30f
.ends titrim_mdac
