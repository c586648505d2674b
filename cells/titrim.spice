* titrim analog top level: signal path, sub-ADC, swap, detector, trim arrays and clocks
.subckt titrim vinp vinn voutp voutn vrefp vrefn vcm ibias clk pn win_start
+ d_hi d_lo ovr det_bit
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47
+ tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63
+ tb64 tb65 tb66 tb67 tb68 tb69 tb70 tb71 tb72 tb73 tb74 tb75 tb76 tb77 tb78 tb79
+ tb80 tb81 tb82 tb83 tb84 tb85 tb86 tb87 tb88 tb89 tb90 tb91 tb92 tb93 tb94 tb95
+ tb96 tb97 tb98 tb99 tb100 tb101 tb102 tb103 tb104 tb105 tb106 tb107 tb108 tb109 tb110 tb111
+ tb112 tb113 tb114 tb115 tb116 tb117 tb118 tb119 tb120 tb121 tb122 tb123 tb124 tb125 tb126
+ avdd vss

* logic lines into clocked switches
xpnbuf pn_buf pn avdd vss sg13g2_buf_2
xwsbuf win_start_buf win_start avdd vss sg13g2_buf_2

* clocks
xclk clk win_start_buf p1 p1_n p1e p1e_n p2 p2_n lat lat_n dlat dlat_n wrst wrst_n avdd vss titrim_clkgen

* sampling switches, one per capacitor group, and the release booster
xb1p vinp c1p p1 p1_n avdd vss titrim_bootstrap scale=1
xb2p vinp c2p p1 p1_n avdd vss titrim_bootstrap scale=1
xb1n vinn c1n p1 p1_n avdd vss titrim_bootstrap scale=1
xb2n vinn c2n p1 p1_n avdd vss titrim_bootstrap scale=1
xbdp vinp vsp p1 p1_n avdd vss titrim_bootstrap scale=0.79
xbdn vinn vsn p1 p1_n avdd vss titrim_bootstrap scale=0.79
xboost p1e p1e_n vcm rel avdd vss titrim_booster

* sub-ADC and swap decode
xadc vinp vinn vrefp vrefn vcm p1 p1_n p1e p1e_n lat lat_n d_hi d_lo ovr avdd vss titrim_subadc
xswap d_hi d_lo pn_buf p2 p2_n f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n avdd vss titrim_swap

* MDAC, amplifier and common-mode loop
xmdac c1p c2p c1n c2n xp xn voutp voutn vrefp vrefn vcm rel
+ f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n avdd vss titrim_mdac
xota xn xp voutp voutn vcmfb ibias ibias_det avdd vss vcmref p1 p1_n titrim_ota
xcmfb voutp voutn vcm vcmfb p1 p1_n p2 p2_n avdd vss vcmref titrim_cmfb

* trim arrays, one per side
* The supply is avdd throughout this cell, because ngspice renames a node called like a parameter (vdd)
* when it is passed in an instance line as long as the trim arrays'.
xtrimp c1p c2p xp
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47
+ tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63
+ tb64 tb65 tb66 tb67 tb68 tb69 tb70 tb71 tb72 tb73 tb74 tb75 tb76 tb77 tb78 tb79
+ tb80 tb81 tb82 tb83 tb84 tb85 tb86 tb87 tb88 tb89 tb90 tb91 tb92 tb93 tb94 tb95
+ tb96 tb97 tb98 tb99 tb100 tb101 tb102 tb103 tb104 tb105 tb106 tb107 tb108 tb109 tb110 tb111
+ tb112 tb113 tb114 tb115 tb116 tb117 tb118 tb119 tb120 tb121 tb122 tb123 tb124 tb125 tb126
+ avdd vss titrim_trim
xtrimn c1n c2n xn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47
+ tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63
+ tb64 tb65 tb66 tb67 tb68 tb69 tb70 tb71 tb72 tb73 tb74 tb75 tb76 tb77 tb78 tb79
+ tb80 tb81 tb82 tb83 tb84 tb85 tb86 tb87 tb88 tb89 tb90 tb91 tb92 tb93 tb94 tb95
+ tb96 tb97 tb98 tb99 tb100 tb101 tb102 tb103 tb104 tb105 tb106 tb107 tb108 tb109 tb110 tb111
+ tb112 tb113 tb114 tb115 tb116 tb117 tb118 tb119 tb120 tb121 tb122 tb123 tb124 tb125 tb126
+ avdd vss titrim_trim

* polarity detector
xdet vsp vsn voutp voutn vrefp vrefn vcm rel d_hi d_lo pn_buf
+ p1 p1_n p2 p2_n dlat dlat_n wrst wrst_n ibias_det det_bit avdd vss titrim_detector

* estimated wire loads
cwxp xp vss 30f
cwxn xn vss 30f
cwop voutp vss 100f
cwon voutn vss 100f
cwsp vsp vss 50f
cwsn vsn vss 50f
.ends titrim
