* Whole-circuit fixture: supplies from a ramp, references, bias, clock, the trim logic in d_cosim and the stage
* The deck gives the input sources and the params reset_end, load_end, cal_level and trim_start.
* Supply and reference nodes are not called vdd, vrefp, vrefn or vcm here, because ngspice renames a node
* called like a parameter when it is passed in an instance line as long as the stage's.

* supply ramp
vsup vdd_src 0 pwl(0 0 100n {vdd})
rsup vdd_src supply 0.5
cdec supply 0 200p
vgnd vss 0 0

* references from the reference buffer, decoupled outside
vrp vrp_src 0 pwl(0 0 100n {vrefp})
rrp vrp_src ref_p 2
crp ref_p 0 1n
vrn vrn_src 0 pwl(0 0 100n {vrefn})
rrn vrn_src ref_n 2
crn ref_n 0 1n
vcmsrc vcm_src 0 pwl(0 0 100n {vcm})
rcm vcm_src common 2
ccm common 0 1n

* master bias from the bias generator
ibias vdd_bias ibias 20u
vbias vdd_bias 0 pwl(0 0 100n {vdd})

* sampling clock
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_src clk 100

* logic inputs from the test controller
vrstn rst_src 0 pwl(0 0 {reset_end} 0 {reset_end+0.1n} {vdd})
vloadh load_hi 0 pwl(0 {vdd} {load_end} {vdd} {load_end+0.1n} 0)
vcal cal_src 0 pwl(0 0 {load_end} 0 {load_end+0.1n} {cal_level*vdd})
vlow low 0 0
vc0 lc0 0 {vdd*(floor(trim_start/1)-2*floor(trim_start/2))}
vc1 lc1 0 {vdd*(floor(trim_start/2)-2*floor(trim_start/4))}
vc2 lc2 0 {vdd*(floor(trim_start/4)-2*floor(trim_start/8))}
vc3 lc3 0 {vdd*(floor(trim_start/8)-2*floor(trim_start/16))}
vc4 lc4 0 {vdd*(floor(trim_start/16)-2*floor(trim_start/32))}
vc5 lc5 0 {vdd*(floor(trim_start/32)-2*floor(trim_start/64))}
vc6 lc6 0 {vdd*(floor(trim_start/64)-2*floor(trim_start/128))}
vts ts_level 0 {trim_start}

* logic in d_cosim, with bridges at its edges
aain [clk rst_src cal_src low low load_hi lc6 lc5 lc4 lc3 lc2 lc1 lc0 det_bit d_hi d_lo ovr]
+ [dclk drst dcal dws1 dws0 dload dl6 dl5 dl4 dl3 dl2 dl1 dl0 ddet dhi dlo dovr] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
actrl [dclk drst dcal dws1 dws0 dload dl6 dl5 dl4 dl3 dl2 dl1 dl0 ddet dhi dlo dovr]
+ [dpn dwin dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dt_unused dt126 dt125 dt124 dt123 dt122 dt121 dt120 dt119 dt118 dt117 dt116 dt115 dt114 dt113 dt112
+ dt111 dt110 dt109 dt108 dt107 dt106 dt105 dt104 dt103 dt102 dt101 dt100 dt99 dt98 dt97 dt96
+ dt95 dt94 dt93 dt92 dt91 dt90 dt89 dt88 dt87 dt86 dt85 dt84 dt83 dt82 dt81 dt80
+ dt79 dt78 dt77 dt76 dt75 dt74 dt73 dt72 dt71 dt70 dt69 dt68 dt67 dt66 dt65 dt64
+ dt63 dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48
+ dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32
+ dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16
+ dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] titrim_logic
.model titrim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/titrim_ctrl_cosim"]
aout [dpn dwin dc6 dc5 dc4 dc3 dc2 dc1 dc0] [pn win_start code6 code5 code4 code3 code2 code1 code0] from_logic
atherm [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 dt21 dt22 dt23 dt24 dt25 dt26 dt27 dt28 dt29 dt30 dt31 dt32 dt33 dt34 dt35 dt36 dt37 dt38 dt39 dt40 dt41 dt42 dt43 dt44 dt45 dt46 dt47 dt48 dt49 dt50 dt51 dt52 dt53 dt54 dt55 dt56 dt57 dt58 dt59 dt60 dt61 dt62 dt63
+ dt64 dt65 dt66 dt67 dt68 dt69 dt70 dt71 dt72 dt73 dt74 dt75 dt76 dt77 dt78 dt79 dt80 dt81 dt82 dt83 dt84 dt85 dt86 dt87 dt88 dt89 dt90 dt91 dt92 dt93 dt94 dt95 dt96 dt97 dt98 dt99 dt100 dt101 dt102 dt103 dt104 dt105 dt106 dt107 dt108 dt109 dt110 dt111 dt112 dt113 dt114 dt115 dt116 dt117 dt118 dt119 dt120 dt121 dt122 dt123 dt124 dt125 dt126]
+ [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126] from_logic
athermb [~dt0 ~dt1 ~dt2 ~dt3 ~dt4 ~dt5 ~dt6 ~dt7 ~dt8 ~dt9 ~dt10 ~dt11 ~dt12 ~dt13 ~dt14 ~dt15 ~dt16 ~dt17 ~dt18 ~dt19 ~dt20 ~dt21 ~dt22 ~dt23 ~dt24 ~dt25 ~dt26 ~dt27 ~dt28 ~dt29 ~dt30 ~dt31 ~dt32 ~dt33 ~dt34 ~dt35 ~dt36 ~dt37 ~dt38 ~dt39 ~dt40 ~dt41 ~dt42 ~dt43 ~dt44 ~dt45 ~dt46 ~dt47 ~dt48 ~dt49 ~dt50 ~dt51 ~dt52 ~dt53 ~dt54 ~dt55 ~dt56 ~dt57 ~dt58 ~dt59 ~dt60 ~dt61 ~dt62 ~dt63
+ ~dt64 ~dt65 ~dt66 ~dt67 ~dt68 ~dt69 ~dt70 ~dt71 ~dt72 ~dt73 ~dt74 ~dt75 ~dt76 ~dt77 ~dt78 ~dt79 ~dt80 ~dt81 ~dt82 ~dt83 ~dt84 ~dt85 ~dt86 ~dt87 ~dt88 ~dt89 ~dt90 ~dt91 ~dt92 ~dt93 ~dt94 ~dt95 ~dt96 ~dt97 ~dt98 ~dt99 ~dt100 ~dt101 ~dt102 ~dt103 ~dt104 ~dt105 ~dt106 ~dt107 ~dt108 ~dt109 ~dt110 ~dt111 ~dt112 ~dt113 ~dt114 ~dt115 ~dt116 ~dt117 ~dt118 ~dt119 ~dt120 ~dt121 ~dt122 ~dt123 ~dt124 ~dt125 ~dt126]
+ [tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63
+ tb64 tb65 tb66 tb67 tb68 tb69 tb70 tb71 tb72 tb73 tb74 tb75 tb76 tb77 tb78 tb79 tb80 tb81 tb82 tb83 tb84 tb85 tb86 tb87 tb88 tb89 tb90 tb91 tb92 tb93 tb94 tb95 tb96 tb97 tb98 tb99 tb100 tb101 tb102 tb103 tb104 tb105 tb106 tb107 tb108 tb109 tb110 tb111 tb112 tb113 tb114 tb115 tb116 tb117 tb118 tb119 tb120 tb121 tb122 tb123 tb124 tb125 tb126] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* the stage, included rather than listed so that its detector is the extraction
.include $ROOT/cells/titrim.spice
xdut vinp vinn voutp voutn ref_p ref_n common ibias clk pn win_start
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
+ supply vss titrim

* next stage
cnextp voutp 0 0.5p
cnextn voutn 0 0.5p
