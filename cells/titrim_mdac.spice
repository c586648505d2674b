* titrim MDAC: flip-around 1.5-bit stage with swappable capacitors
.subckt titrim_mdac c1p c2p c1n c2n xp xn voutp voutn vrefp vrefn vcm rel
+ f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n vdd vss

* sampling and feedback capacitors, 1 pF each, top plate on the summing node
Xc1p xp c1p cap_cmim w=25.76u l=25.76u
Xc2p xp c2p cap_cmim w=25.76u l=25.76u
Xc1n xn c1n cap_cmim w=25.76u l=25.76u
Xc2n xn c2n cap_cmim w=25.76u l=25.76u

* p1: the bottom plates are driven by their own bootstrapped switches, outside this cell.
* The summing nodes go to vcm through boosted NMOS switches, and their opening at the
* falling edge of rel sets the sampling instant. The OTA stays off the summing nodes in p1.
Xtpn xp rel vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ 2.3 pF node; at vcm + vdd on the gate about 40 ohm, scaled with the detector's
Xtnn xn rel vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ as Xtpn

* p2: feedback and DAC switches, one set per capacitor
Xf1pn c1p f1 voutp vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf1pp c1p f1_n voutp vdd sg13_lv_pmos w=80u l=0.13u ng=16 ad=11.6p as=14.5p pd=84.64u ps=105.8u $ PMOS half
Xh1p c1p h1_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xl1p c1p l1 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xz1pn c1p z1 vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=5.8p pd=21.16u ps=42.32u $ vcm needs both devices
Xz1pp c1p z1_n vcm vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ PMOS half
Xf2pn c2p f2 voutp vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf2pp c2p f2_n voutp vdd sg13_lv_pmos w=80u l=0.13u ng=16 ad=11.6p as=14.5p pd=84.64u ps=105.8u $ PMOS half
Xh2p c2p h2_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xl2p c2p l2 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xz2pn c2p z2 vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=5.8p pd=21.16u ps=42.32u $ vcm needs both devices
Xz2pp c2p z2_n vcm vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ PMOS half
Xf1nn c1n f1 voutn vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf1np c1n f1_n voutn vdd sg13_lv_pmos w=80u l=0.13u ng=16 ad=11.6p as=14.5p pd=84.64u ps=105.8u $ PMOS half
Xh1n c1n h1 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xl1n c1n l1_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xz1nn c1n z1 vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=5.8p pd=21.16u ps=42.32u $ vcm needs both devices
Xz1np c1n z1_n vcm vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ PMOS half
Xf2nn c2n f2 voutn vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ feedback transmission gate, low resistance keeps its noise out of the band
Xf2np c2n f2_n voutn vdd sg13_lv_pmos w=80u l=0.13u ng=16 ad=11.6p as=14.5p pd=84.64u ps=105.8u $ PMOS half
Xh2n c2n h2 vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ NMOS passes 0.3 V
Xl2n c2n l2_n vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS passes 0.9 V
Xz2nn c2n z2 vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=5.8p pd=21.16u ps=42.32u $ vcm needs both devices
Xz2np c2n z2_n vcm vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=8.7p pd=42.32u ps=63.48u $ PMOS half

* estimated wire loads
Cwxp xp vss 30f
Cwop voutp vss 30f
Cwxn xn vss 30f
Cwon voutn vss 30f
.ends titrim_mdac
