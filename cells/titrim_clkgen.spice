* Non-overlapping phase generator
.subckt titrim_clkgen clk win_start p1 p1_n p1e p1e_n p2 p2_n lat lat_n dlat dlat_n wrst wrst_n vdd vss

* The gaps are timed from the driven phase lines themselves, so they include the driver delays.

* clock input
xclkb clkb clk vdd vss sg13g2_inv_2
xclkd clkd clkb vdd vss sg13g2_inv_4

* comparator clock
xlat lat clkd vdd vss sg13g2_inv_4
xlatn lat_n clkb vdd vss sg13g2_inv_2

* p1e, once p2 has been low for the gap
xg2a p2low1 p2_n vdd vss sg13g2_dlygate4sd3_1
xg2b p2low2 p2low1 vdd vss sg13g2_dlygate4sd3_1
xg2c p2low p2low2 vdd vss sg13g2_dlygate4sd1_1
xp1en p1epren clkd p2low vdd vss sg13g2_nand2_2
xp1ep p1epre p1epren vdd vss sg13g2_inv_2
xp1e p1e p1epren vdd vss sg13g2_inv_8
xp1e_n p1e_n p1epre vdd vss sg13g2_inv_8

* p1, stretched about 0.6 ns past p1e
xp1da p1tail1 p1epre vdd vss sg13g2_dlygate4sd3_1
xp1db p1tail p1tail1 vdd vss sg13g2_dlygate4sd1_1
xp1or p1pren p1epre p1tail vdd vss sg13g2_nor2_2
xp1p p1pre p1pren vdd vss sg13g2_inv_2
xp1 p1 p1pren vdd vss sg13g2_inv_8
xp1_n p1_n p1pre vdd vss sg13g2_inv_8

* p2, once p1 has been low for the gap
xg1a p1low1 p1_n vdd vss sg13g2_dlygate4sd3_1
xg1b p1low2 p1low1 vdd vss sg13g2_dlygate4sd3_1
xg1c p1low p1low2 vdd vss sg13g2_dlygate4sd3_1
xp2n p2pren clkb p1low vdd vss sg13g2_nand2_2
xp2p p2pre p2pren vdd vss sg13g2_inv_2
xp2 p2 p2pren vdd vss sg13g2_inv_4
xp2_n p2_n p2pre vdd vss sg13g2_inv_4

* detector comparator clock, from the end of p2 to the clk falling edge
xdln dlatpren clkd p2_n vdd vss sg13g2_nand2_1
xdlp dlatpre dlatpren vdd vss sg13g2_inv_1
xdl dlat dlatpren vdd vss sg13g2_inv_2
xdl_n dlat_n dlatpre vdd vss sg13g2_inv_2

* window reset
xwn wrstpren p1 win_start vdd vss sg13g2_nand2_1
xwp wrstpre wrstpren vdd vss sg13g2_inv_1
xw wrst wrstpren vdd vss sg13g2_inv_2
xw_n wrst_n wrstpre vdd vss sg13g2_inv_2
.ends titrim_clkgen
