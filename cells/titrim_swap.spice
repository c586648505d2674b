* D decode, swap rule and MDAC switch drivers
.subckt titrim_swap d_hi d_lo pn p2 p2_n f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n vdd vss

* p2 is not used; p2_n gates every line.

* D decode
* d_hi = d_lo = 1 decodes as D = 0, so an unresolved comparator pair still gives one legal level.
xdhin dhin d_hi vdd vss sg13g2_inv_1
xdlon dlon d_lo vdd vss sg13g2_inv_1
xpnn pnn pn vdd vss sg13g2_inv_1
xhi hi dhin d_lo vdd vss sg13g2_nor2_1
xlo lo dlon d_hi vdd vss sg13g2_nor2_1

* selects
* s = pn for D = +1, not pn for D = -1, and 1 for D = 0
xsh1 selh1 dhin d_lo pnn vdd vss sg13g2_nor3_1
xsl1 sell1 dlon d_hi pn vdd vss sg13g2_nor3_1
xsz1 selz1 hi lo vdd vss sg13g2_nor2_1
xsh2 selh2 dhin d_lo pn vdd vss sg13g2_nor3_1
xsl2 sell2 dlon d_hi pnn vdd vss sg13g2_nor3_1
xsf2 self2 selh2 sell2 vdd vss sg13g2_nor2_1
xsf1 self1 self2 vdd vss sg13g2_inv_1

* line drivers
* A line turns on only in p2 and only once the other lines of its capacitor are off,
* so no capacitor ever sees two levels at once, even when D changes inside p2.

* C1: feedback or DAC level
xef1 enf1 self1 h1_n l1_n z1_n vdd vss sg13g2_nand4_1
xpf1 pref1 enf1 p2_n vdd vss sg13g2_nor2_1
xbf1n f1_n pref1 vdd vss sg13g2_inv_2
xbf1 f1 f1_n vdd vss sg13g2_inv_2

xeh1 enh1 selh1 f1_n l1_n z1_n vdd vss sg13g2_nand4_1
xph1 preh1 enh1 p2_n vdd vss sg13g2_nor2_1
xbh1n h1_n preh1 vdd vss sg13g2_inv_2
xbh1 h1 h1_n vdd vss sg13g2_inv_2

xel1 enl1 sell1 f1_n h1_n z1_n vdd vss sg13g2_nand4_1
xpl1 prel1 enl1 p2_n vdd vss sg13g2_nor2_1
xbl1n l1_n prel1 vdd vss sg13g2_inv_2
xbl1 l1 l1_n vdd vss sg13g2_inv_2

xez1 enz1 selz1 f1_n h1_n l1_n vdd vss sg13g2_nand4_1
xpz1 prez1 enz1 p2_n vdd vss sg13g2_nor2_1
xbz1n z1_n prez1 vdd vss sg13g2_inv_2
xbz1 z1 z1_n vdd vss sg13g2_inv_2

* C2: feedback or DAC level
xef2 enf2 self2 h2_n l2_n vdd vss sg13g2_nand3_1
xpf2 pref2 enf2 p2_n vdd vss sg13g2_nor2_1
xbf2n f2_n pref2 vdd vss sg13g2_inv_2
xbf2 f2 f2_n vdd vss sg13g2_inv_2

xeh2 enh2 selh2 f2_n l2_n vdd vss sg13g2_nand3_1
xph2 preh2 enh2 p2_n vdd vss sg13g2_nor2_1
xbh2n h2_n preh2 vdd vss sg13g2_inv_2
xbh2 h2 h2_n vdd vss sg13g2_inv_2

xel2 enl2 sell2 f2_n h2_n vdd vss sg13g2_nand3_1
xpl2 prel2 enl2 p2_n vdd vss sg13g2_nor2_1
xbl2n l2_n prel2 vdd vss sg13g2_inv_2
xbl2 l2 l2_n vdd vss sg13g2_inv_2

* The swap rule holds s = 1 for D = 0, so C2 never goes to vcm. z2 is driven off for good.
xbz2n z2_n vss vdd vss sg13g2_inv_2
xbz2 z2 z2_n vdd vss sg13g2_inv_2

* estimated wire loads
Cw_dhin dhin vss 1f
Cw_dlon dlon vss 1f
Cw_pnn pnn vss 1f
Cw_hi hi vss 1f
Cw_lo lo vss 1f
Cw_selh1 selh1 vss 1f
Cw_sell1 sell1 vss 1f
Cw_selz1 selz1 vss 1f
Cw_selh2 selh2 vss 1f
Cw_sell2 sell2 vss 1f
Cw_self2 self2 vss 1f
Cw_self1 self1 vss 1f
Cw_enf1 enf1 vss 1f
Cw_pref1 pref1 vss 1f
Cw_enh1 enh1 vss 1f
Cw_preh1 preh1 vss 1f
Cw_enl1 enl1 vss 1f
Cw_prel1 prel1 vss 1f
Cw_enz1 enz1 vss 1f
Cw_prez1 prez1 vss 1f
Cw_enf2 enf2 vss 1f
Cw_pref2 pref2 vss 1f
Cw_enh2 enh2 vss 1f
Cw_preh2 preh2 vss 1f
Cw_enl2 enl2 vss 1f
Cw_prel2 prel2 vss 1f
Cw_f1 f1 vss 10f
Cw_f1_n f1_n vss 10f
Cw_f2 f2 vss 10f
Cw_f2_n f2_n vss 10f
Cw_h1 h1 vss 10f
Cw_h1_n h1_n vss 10f
Cw_l1 l1 vss 10f
Cw_l1_n l1_n vss 10f
Cw_z1 z1 vss 10f
Cw_z1_n z1_n vss 10f
Cw_h2 h2 vss 10f
Cw_h2_n h2_n vss 10f
Cw_l2 l2 vss 10f
Cw_l2_n l2_n vss 10f
Cw_z2 z2 vss 10f
Cw_z2_n z2_n vss 10f
.ends titrim_swap
