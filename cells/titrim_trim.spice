* Thermometer trim array of one side through a bridge capacitor, written by cells/generate_trim.py
.subckt titrim_trim a b x
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 tb64 tb65 tb66 tb67 tb68 tb69 tb70 tb71 tb72 tb73 tb74 tb75 tb76 tb77 tb78 tb79 tb80 tb81 tb82 tb83 tb84 tb85 tb86 tb87 tb88 tb89 tb90 tb91 tb92 tb93 tb94 tb95 tb96 tb97 tb98 tb99 tb100 tb101 tb102 tb103 tb104 tb105 tb106 tb107 tb108 tb109 tb110 tb111 tb112 tb113 tb114 tb115 tb116 tb117 tb118 tb119 tb120 tb121 tb122 tb123 tb124 tb125 tb126
+ vdd vss

* Bridge capacitor: 6.9 fF against 127 x 2.35 fF plus wiring on the bridge node gives
* 50 aF per unit, 0.01% of C1/C2 per code step
xcb x bridge cap_cmim w=2.1u l=2.1u

* Estimated wire load of the bridge node
cwbridge bridge vss 20f

* Units, each its own instance so that each draws its own mismatch
xu0 bridge a b t0 tb0 vdd vss titrim_trim_unit
xu1 bridge a b t1 tb1 vdd vss titrim_trim_unit
xu2 bridge a b t2 tb2 vdd vss titrim_trim_unit
xu3 bridge a b t3 tb3 vdd vss titrim_trim_unit
xu4 bridge a b t4 tb4 vdd vss titrim_trim_unit
xu5 bridge a b t5 tb5 vdd vss titrim_trim_unit
xu6 bridge a b t6 tb6 vdd vss titrim_trim_unit
xu7 bridge a b t7 tb7 vdd vss titrim_trim_unit
xu8 bridge a b t8 tb8 vdd vss titrim_trim_unit
xu9 bridge a b t9 tb9 vdd vss titrim_trim_unit
xu10 bridge a b t10 tb10 vdd vss titrim_trim_unit
xu11 bridge a b t11 tb11 vdd vss titrim_trim_unit
xu12 bridge a b t12 tb12 vdd vss titrim_trim_unit
xu13 bridge a b t13 tb13 vdd vss titrim_trim_unit
xu14 bridge a b t14 tb14 vdd vss titrim_trim_unit
xu15 bridge a b t15 tb15 vdd vss titrim_trim_unit
xu16 bridge a b t16 tb16 vdd vss titrim_trim_unit
xu17 bridge a b t17 tb17 vdd vss titrim_trim_unit
xu18 bridge a b t18 tb18 vdd vss titrim_trim_unit
xu19 bridge a b t19 tb19 vdd vss titrim_trim_unit
xu20 bridge a b t20 tb20 vdd vss titrim_trim_unit
xu21 bridge a b t21 tb21 vdd vss titrim_trim_unit
xu22 bridge a b t22 tb22 vdd vss titrim_trim_unit
xu23 bridge a b t23 tb23 vdd vss titrim_trim_unit
xu24 bridge a b t24 tb24 vdd vss titrim_trim_unit
xu25 bridge a b t25 tb25 vdd vss titrim_trim_unit
xu26 bridge a b t26 tb26 vdd vss titrim_trim_unit
xu27 bridge a b t27 tb27 vdd vss titrim_trim_unit
xu28 bridge a b t28 tb28 vdd vss titrim_trim_unit
xu29 bridge a b t29 tb29 vdd vss titrim_trim_unit
xu30 bridge a b t30 tb30 vdd vss titrim_trim_unit
xu31 bridge a b t31 tb31 vdd vss titrim_trim_unit
xu32 bridge a b t32 tb32 vdd vss titrim_trim_unit
xu33 bridge a b t33 tb33 vdd vss titrim_trim_unit
xu34 bridge a b t34 tb34 vdd vss titrim_trim_unit
xu35 bridge a b t35 tb35 vdd vss titrim_trim_unit
xu36 bridge a b t36 tb36 vdd vss titrim_trim_unit
xu37 bridge a b t37 tb37 vdd vss titrim_trim_unit
xu38 bridge a b t38 tb38 vdd vss titrim_trim_unit
xu39 bridge a b t39 tb39 vdd vss titrim_trim_unit
xu40 bridge a b t40 tb40 vdd vss titrim_trim_unit
xu41 bridge a b t41 tb41 vdd vss titrim_trim_unit
xu42 bridge a b t42 tb42 vdd vss titrim_trim_unit
xu43 bridge a b t43 tb43 vdd vss titrim_trim_unit
xu44 bridge a b t44 tb44 vdd vss titrim_trim_unit
xu45 bridge a b t45 tb45 vdd vss titrim_trim_unit
xu46 bridge a b t46 tb46 vdd vss titrim_trim_unit
xu47 bridge a b t47 tb47 vdd vss titrim_trim_unit
xu48 bridge a b t48 tb48 vdd vss titrim_trim_unit
xu49 bridge a b t49 tb49 vdd vss titrim_trim_unit
xu50 bridge a b t50 tb50 vdd vss titrim_trim_unit
xu51 bridge a b t51 tb51 vdd vss titrim_trim_unit
xu52 bridge a b t52 tb52 vdd vss titrim_trim_unit
xu53 bridge a b t53 tb53 vdd vss titrim_trim_unit
xu54 bridge a b t54 tb54 vdd vss titrim_trim_unit
xu55 bridge a b t55 tb55 vdd vss titrim_trim_unit
xu56 bridge a b t56 tb56 vdd vss titrim_trim_unit
xu57 bridge a b t57 tb57 vdd vss titrim_trim_unit
xu58 bridge a b t58 tb58 vdd vss titrim_trim_unit
xu59 bridge a b t59 tb59 vdd vss titrim_trim_unit
xu60 bridge a b t60 tb60 vdd vss titrim_trim_unit
xu61 bridge a b t61 tb61 vdd vss titrim_trim_unit
xu62 bridge a b t62 tb62 vdd vss titrim_trim_unit
xu63 bridge a b t63 tb63 vdd vss titrim_trim_unit
xu64 bridge a b t64 tb64 vdd vss titrim_trim_unit
xu65 bridge a b t65 tb65 vdd vss titrim_trim_unit
xu66 bridge a b t66 tb66 vdd vss titrim_trim_unit
xu67 bridge a b t67 tb67 vdd vss titrim_trim_unit
xu68 bridge a b t68 tb68 vdd vss titrim_trim_unit
xu69 bridge a b t69 tb69 vdd vss titrim_trim_unit
xu70 bridge a b t70 tb70 vdd vss titrim_trim_unit
xu71 bridge a b t71 tb71 vdd vss titrim_trim_unit
xu72 bridge a b t72 tb72 vdd vss titrim_trim_unit
xu73 bridge a b t73 tb73 vdd vss titrim_trim_unit
xu74 bridge a b t74 tb74 vdd vss titrim_trim_unit
xu75 bridge a b t75 tb75 vdd vss titrim_trim_unit
xu76 bridge a b t76 tb76 vdd vss titrim_trim_unit
xu77 bridge a b t77 tb77 vdd vss titrim_trim_unit
xu78 bridge a b t78 tb78 vdd vss titrim_trim_unit
xu79 bridge a b t79 tb79 vdd vss titrim_trim_unit
xu80 bridge a b t80 tb80 vdd vss titrim_trim_unit
xu81 bridge a b t81 tb81 vdd vss titrim_trim_unit
xu82 bridge a b t82 tb82 vdd vss titrim_trim_unit
xu83 bridge a b t83 tb83 vdd vss titrim_trim_unit
xu84 bridge a b t84 tb84 vdd vss titrim_trim_unit
xu85 bridge a b t85 tb85 vdd vss titrim_trim_unit
xu86 bridge a b t86 tb86 vdd vss titrim_trim_unit
xu87 bridge a b t87 tb87 vdd vss titrim_trim_unit
xu88 bridge a b t88 tb88 vdd vss titrim_trim_unit
xu89 bridge a b t89 tb89 vdd vss titrim_trim_unit
xu90 bridge a b t90 tb90 vdd vss titrim_trim_unit
xu91 bridge a b t91 tb91 vdd vss titrim_trim_unit
xu92 bridge a b t92 tb92 vdd vss titrim_trim_unit
xu93 bridge a b t93 tb93 vdd vss titrim_trim_unit
xu94 bridge a b t94 tb94 vdd vss titrim_trim_unit
xu95 bridge a b t95 tb95 vdd vss titrim_trim_unit
xu96 bridge a b t96 tb96 vdd vss titrim_trim_unit
xu97 bridge a b t97 tb97 vdd vss titrim_trim_unit
xu98 bridge a b t98 tb98 vdd vss titrim_trim_unit
xu99 bridge a b t99 tb99 vdd vss titrim_trim_unit
xu100 bridge a b t100 tb100 vdd vss titrim_trim_unit
xu101 bridge a b t101 tb101 vdd vss titrim_trim_unit
xu102 bridge a b t102 tb102 vdd vss titrim_trim_unit
xu103 bridge a b t103 tb103 vdd vss titrim_trim_unit
xu104 bridge a b t104 tb104 vdd vss titrim_trim_unit
xu105 bridge a b t105 tb105 vdd vss titrim_trim_unit
xu106 bridge a b t106 tb106 vdd vss titrim_trim_unit
xu107 bridge a b t107 tb107 vdd vss titrim_trim_unit
xu108 bridge a b t108 tb108 vdd vss titrim_trim_unit
xu109 bridge a b t109 tb109 vdd vss titrim_trim_unit
xu110 bridge a b t110 tb110 vdd vss titrim_trim_unit
xu111 bridge a b t111 tb111 vdd vss titrim_trim_unit
xu112 bridge a b t112 tb112 vdd vss titrim_trim_unit
xu113 bridge a b t113 tb113 vdd vss titrim_trim_unit
xu114 bridge a b t114 tb114 vdd vss titrim_trim_unit
xu115 bridge a b t115 tb115 vdd vss titrim_trim_unit
xu116 bridge a b t116 tb116 vdd vss titrim_trim_unit
xu117 bridge a b t117 tb117 vdd vss titrim_trim_unit
xu118 bridge a b t118 tb118 vdd vss titrim_trim_unit
xu119 bridge a b t119 tb119 vdd vss titrim_trim_unit
xu120 bridge a b t120 tb120 vdd vss titrim_trim_unit
xu121 bridge a b t121 tb121 vdd vss titrim_trim_unit
xu122 bridge a b t122 tb122 vdd vss titrim_trim_unit
xu123 bridge a b t123 tb123 vdd vss titrim_trim_unit
xu124 bridge a b t124 tb124 vdd vss titrim_trim_unit
xu125 bridge a b t125 tb125 vdd vss titrim_trim_unit
xu126 bridge a b t126 tb126 vdd vss titrim_trim_unit
.ends titrim_trim

* Unit: top plate on the bridge node, bottom plate to a (t = 1) or b (t = 0).
* a and b swing 0.25 to 0.95 V, so each side needs both device types.
* Minimum devices: the unit bottom only has to follow a or b within a phase,
* through a few kilohms into 2.35 fF.
.subckt titrim_trim_unit bridge a b t tb vdd vss
xcu bridge u cap_cmim w=1.2u l=1.2u
xna a t u vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpa a tb u vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnb b tb u vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpb b t u vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends titrim_trim_unit
