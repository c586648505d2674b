* Trim array step and range from the effective capacitance of a and b to x, written by cells/generate_trim.py
.param code=0
.param bias=0.6

* Supply, and the thermometer lines of the present code through 100 ohm
vsup vdd 0 {vdd}
vt0 ts0 0 {(code > 0) ? vdd : 0}
vtb0 tbs0 0 {(code > 0) ? 0 : vdd}
rt0 ts0 t0 100
rtb0 tbs0 tb0 100
vt1 ts1 0 {(code > 1) ? vdd : 0}
vtb1 tbs1 0 {(code > 1) ? 0 : vdd}
rt1 ts1 t1 100
rtb1 tbs1 tb1 100
vt2 ts2 0 {(code > 2) ? vdd : 0}
vtb2 tbs2 0 {(code > 2) ? 0 : vdd}
rt2 ts2 t2 100
rtb2 tbs2 tb2 100
vt3 ts3 0 {(code > 3) ? vdd : 0}
vtb3 tbs3 0 {(code > 3) ? 0 : vdd}
rt3 ts3 t3 100
rtb3 tbs3 tb3 100
vt4 ts4 0 {(code > 4) ? vdd : 0}
vtb4 tbs4 0 {(code > 4) ? 0 : vdd}
rt4 ts4 t4 100
rtb4 tbs4 tb4 100
vt5 ts5 0 {(code > 5) ? vdd : 0}
vtb5 tbs5 0 {(code > 5) ? 0 : vdd}
rt5 ts5 t5 100
rtb5 tbs5 tb5 100
vt6 ts6 0 {(code > 6) ? vdd : 0}
vtb6 tbs6 0 {(code > 6) ? 0 : vdd}
rt6 ts6 t6 100
rtb6 tbs6 tb6 100
vt7 ts7 0 {(code > 7) ? vdd : 0}
vtb7 tbs7 0 {(code > 7) ? 0 : vdd}
rt7 ts7 t7 100
rtb7 tbs7 tb7 100
vt8 ts8 0 {(code > 8) ? vdd : 0}
vtb8 tbs8 0 {(code > 8) ? 0 : vdd}
rt8 ts8 t8 100
rtb8 tbs8 tb8 100
vt9 ts9 0 {(code > 9) ? vdd : 0}
vtb9 tbs9 0 {(code > 9) ? 0 : vdd}
rt9 ts9 t9 100
rtb9 tbs9 tb9 100
vt10 ts10 0 {(code > 10) ? vdd : 0}
vtb10 tbs10 0 {(code > 10) ? 0 : vdd}
rt10 ts10 t10 100
rtb10 tbs10 tb10 100
vt11 ts11 0 {(code > 11) ? vdd : 0}
vtb11 tbs11 0 {(code > 11) ? 0 : vdd}
rt11 ts11 t11 100
rtb11 tbs11 tb11 100
vt12 ts12 0 {(code > 12) ? vdd : 0}
vtb12 tbs12 0 {(code > 12) ? 0 : vdd}
rt12 ts12 t12 100
rtb12 tbs12 tb12 100
vt13 ts13 0 {(code > 13) ? vdd : 0}
vtb13 tbs13 0 {(code > 13) ? 0 : vdd}
rt13 ts13 t13 100
rtb13 tbs13 tb13 100
vt14 ts14 0 {(code > 14) ? vdd : 0}
vtb14 tbs14 0 {(code > 14) ? 0 : vdd}
rt14 ts14 t14 100
rtb14 tbs14 tb14 100
vt15 ts15 0 {(code > 15) ? vdd : 0}
vtb15 tbs15 0 {(code > 15) ? 0 : vdd}
rt15 ts15 t15 100
rtb15 tbs15 tb15 100
vt16 ts16 0 {(code > 16) ? vdd : 0}
vtb16 tbs16 0 {(code > 16) ? 0 : vdd}
rt16 ts16 t16 100
rtb16 tbs16 tb16 100
vt17 ts17 0 {(code > 17) ? vdd : 0}
vtb17 tbs17 0 {(code > 17) ? 0 : vdd}
rt17 ts17 t17 100
rtb17 tbs17 tb17 100
vt18 ts18 0 {(code > 18) ? vdd : 0}
vtb18 tbs18 0 {(code > 18) ? 0 : vdd}
rt18 ts18 t18 100
rtb18 tbs18 tb18 100
vt19 ts19 0 {(code > 19) ? vdd : 0}
vtb19 tbs19 0 {(code > 19) ? 0 : vdd}
rt19 ts19 t19 100
rtb19 tbs19 tb19 100
vt20 ts20 0 {(code > 20) ? vdd : 0}
vtb20 tbs20 0 {(code > 20) ? 0 : vdd}
rt20 ts20 t20 100
rtb20 tbs20 tb20 100
vt21 ts21 0 {(code > 21) ? vdd : 0}
vtb21 tbs21 0 {(code > 21) ? 0 : vdd}
rt21 ts21 t21 100
rtb21 tbs21 tb21 100
vt22 ts22 0 {(code > 22) ? vdd : 0}
vtb22 tbs22 0 {(code > 22) ? 0 : vdd}
rt22 ts22 t22 100
rtb22 tbs22 tb22 100
vt23 ts23 0 {(code > 23) ? vdd : 0}
vtb23 tbs23 0 {(code > 23) ? 0 : vdd}
rt23 ts23 t23 100
rtb23 tbs23 tb23 100
vt24 ts24 0 {(code > 24) ? vdd : 0}
vtb24 tbs24 0 {(code > 24) ? 0 : vdd}
rt24 ts24 t24 100
rtb24 tbs24 tb24 100
vt25 ts25 0 {(code > 25) ? vdd : 0}
vtb25 tbs25 0 {(code > 25) ? 0 : vdd}
rt25 ts25 t25 100
rtb25 tbs25 tb25 100
vt26 ts26 0 {(code > 26) ? vdd : 0}
vtb26 tbs26 0 {(code > 26) ? 0 : vdd}
rt26 ts26 t26 100
rtb26 tbs26 tb26 100
vt27 ts27 0 {(code > 27) ? vdd : 0}
vtb27 tbs27 0 {(code > 27) ? 0 : vdd}
rt27 ts27 t27 100
rtb27 tbs27 tb27 100
vt28 ts28 0 {(code > 28) ? vdd : 0}
vtb28 tbs28 0 {(code > 28) ? 0 : vdd}
rt28 ts28 t28 100
rtb28 tbs28 tb28 100
vt29 ts29 0 {(code > 29) ? vdd : 0}
vtb29 tbs29 0 {(code > 29) ? 0 : vdd}
rt29 ts29 t29 100
rtb29 tbs29 tb29 100
vt30 ts30 0 {(code > 30) ? vdd : 0}
vtb30 tbs30 0 {(code > 30) ? 0 : vdd}
rt30 ts30 t30 100
rtb30 tbs30 tb30 100
vt31 ts31 0 {(code > 31) ? vdd : 0}
vtb31 tbs31 0 {(code > 31) ? 0 : vdd}
rt31 ts31 t31 100
rtb31 tbs31 tb31 100
vt32 ts32 0 {(code > 32) ? vdd : 0}
vtb32 tbs32 0 {(code > 32) ? 0 : vdd}
rt32 ts32 t32 100
rtb32 tbs32 tb32 100
vt33 ts33 0 {(code > 33) ? vdd : 0}
vtb33 tbs33 0 {(code > 33) ? 0 : vdd}
rt33 ts33 t33 100
rtb33 tbs33 tb33 100
vt34 ts34 0 {(code > 34) ? vdd : 0}
vtb34 tbs34 0 {(code > 34) ? 0 : vdd}
rt34 ts34 t34 100
rtb34 tbs34 tb34 100
vt35 ts35 0 {(code > 35) ? vdd : 0}
vtb35 tbs35 0 {(code > 35) ? 0 : vdd}
rt35 ts35 t35 100
rtb35 tbs35 tb35 100
vt36 ts36 0 {(code > 36) ? vdd : 0}
vtb36 tbs36 0 {(code > 36) ? 0 : vdd}
rt36 ts36 t36 100
rtb36 tbs36 tb36 100
vt37 ts37 0 {(code > 37) ? vdd : 0}
vtb37 tbs37 0 {(code > 37) ? 0 : vdd}
rt37 ts37 t37 100
rtb37 tbs37 tb37 100
vt38 ts38 0 {(code > 38) ? vdd : 0}
vtb38 tbs38 0 {(code > 38) ? 0 : vdd}
rt38 ts38 t38 100
rtb38 tbs38 tb38 100
vt39 ts39 0 {(code > 39) ? vdd : 0}
vtb39 tbs39 0 {(code > 39) ? 0 : vdd}
rt39 ts39 t39 100
rtb39 tbs39 tb39 100
vt40 ts40 0 {(code > 40) ? vdd : 0}
vtb40 tbs40 0 {(code > 40) ? 0 : vdd}
rt40 ts40 t40 100
rtb40 tbs40 tb40 100
vt41 ts41 0 {(code > 41) ? vdd : 0}
vtb41 tbs41 0 {(code > 41) ? 0 : vdd}
rt41 ts41 t41 100
rtb41 tbs41 tb41 100
vt42 ts42 0 {(code > 42) ? vdd : 0}
vtb42 tbs42 0 {(code > 42) ? 0 : vdd}
rt42 ts42 t42 100
rtb42 tbs42 tb42 100
vt43 ts43 0 {(code > 43) ? vdd : 0}
vtb43 tbs43 0 {(code > 43) ? 0 : vdd}
rt43 ts43 t43 100
rtb43 tbs43 tb43 100
vt44 ts44 0 {(code > 44) ? vdd : 0}
vtb44 tbs44 0 {(code > 44) ? 0 : vdd}
rt44 ts44 t44 100
rtb44 tbs44 tb44 100
vt45 ts45 0 {(code > 45) ? vdd : 0}
vtb45 tbs45 0 {(code > 45) ? 0 : vdd}
rt45 ts45 t45 100
rtb45 tbs45 tb45 100
vt46 ts46 0 {(code > 46) ? vdd : 0}
vtb46 tbs46 0 {(code > 46) ? 0 : vdd}
rt46 ts46 t46 100
rtb46 tbs46 tb46 100
vt47 ts47 0 {(code > 47) ? vdd : 0}
vtb47 tbs47 0 {(code > 47) ? 0 : vdd}
rt47 ts47 t47 100
rtb47 tbs47 tb47 100
vt48 ts48 0 {(code > 48) ? vdd : 0}
vtb48 tbs48 0 {(code > 48) ? 0 : vdd}
rt48 ts48 t48 100
rtb48 tbs48 tb48 100
vt49 ts49 0 {(code > 49) ? vdd : 0}
vtb49 tbs49 0 {(code > 49) ? 0 : vdd}
rt49 ts49 t49 100
rtb49 tbs49 tb49 100
vt50 ts50 0 {(code > 50) ? vdd : 0}
vtb50 tbs50 0 {(code > 50) ? 0 : vdd}
rt50 ts50 t50 100
rtb50 tbs50 tb50 100
vt51 ts51 0 {(code > 51) ? vdd : 0}
vtb51 tbs51 0 {(code > 51) ? 0 : vdd}
rt51 ts51 t51 100
rtb51 tbs51 tb51 100
vt52 ts52 0 {(code > 52) ? vdd : 0}
vtb52 tbs52 0 {(code > 52) ? 0 : vdd}
rt52 ts52 t52 100
rtb52 tbs52 tb52 100
vt53 ts53 0 {(code > 53) ? vdd : 0}
vtb53 tbs53 0 {(code > 53) ? 0 : vdd}
rt53 ts53 t53 100
rtb53 tbs53 tb53 100
vt54 ts54 0 {(code > 54) ? vdd : 0}
vtb54 tbs54 0 {(code > 54) ? 0 : vdd}
rt54 ts54 t54 100
rtb54 tbs54 tb54 100
vt55 ts55 0 {(code > 55) ? vdd : 0}
vtb55 tbs55 0 {(code > 55) ? 0 : vdd}
rt55 ts55 t55 100
rtb55 tbs55 tb55 100
vt56 ts56 0 {(code > 56) ? vdd : 0}
vtb56 tbs56 0 {(code > 56) ? 0 : vdd}
rt56 ts56 t56 100
rtb56 tbs56 tb56 100
vt57 ts57 0 {(code > 57) ? vdd : 0}
vtb57 tbs57 0 {(code > 57) ? 0 : vdd}
rt57 ts57 t57 100
rtb57 tbs57 tb57 100
vt58 ts58 0 {(code > 58) ? vdd : 0}
vtb58 tbs58 0 {(code > 58) ? 0 : vdd}
rt58 ts58 t58 100
rtb58 tbs58 tb58 100
vt59 ts59 0 {(code > 59) ? vdd : 0}
vtb59 tbs59 0 {(code > 59) ? 0 : vdd}
rt59 ts59 t59 100
rtb59 tbs59 tb59 100
vt60 ts60 0 {(code > 60) ? vdd : 0}
vtb60 tbs60 0 {(code > 60) ? 0 : vdd}
rt60 ts60 t60 100
rtb60 tbs60 tb60 100
vt61 ts61 0 {(code > 61) ? vdd : 0}
vtb61 tbs61 0 {(code > 61) ? 0 : vdd}
rt61 ts61 t61 100
rtb61 tbs61 tb61 100
vt62 ts62 0 {(code > 62) ? vdd : 0}
vtb62 tbs62 0 {(code > 62) ? 0 : vdd}
rt62 ts62 t62 100
rtb62 tbs62 tb62 100
vt63 ts63 0 {(code > 63) ? vdd : 0}
vtb63 tbs63 0 {(code > 63) ? 0 : vdd}
rt63 ts63 t63 100
rtb63 tbs63 tb63 100
vt64 ts64 0 {(code > 64) ? vdd : 0}
vtb64 tbs64 0 {(code > 64) ? 0 : vdd}
rt64 ts64 t64 100
rtb64 tbs64 tb64 100
vt65 ts65 0 {(code > 65) ? vdd : 0}
vtb65 tbs65 0 {(code > 65) ? 0 : vdd}
rt65 ts65 t65 100
rtb65 tbs65 tb65 100
vt66 ts66 0 {(code > 66) ? vdd : 0}
vtb66 tbs66 0 {(code > 66) ? 0 : vdd}
rt66 ts66 t66 100
rtb66 tbs66 tb66 100
vt67 ts67 0 {(code > 67) ? vdd : 0}
vtb67 tbs67 0 {(code > 67) ? 0 : vdd}
rt67 ts67 t67 100
rtb67 tbs67 tb67 100
vt68 ts68 0 {(code > 68) ? vdd : 0}
vtb68 tbs68 0 {(code > 68) ? 0 : vdd}
rt68 ts68 t68 100
rtb68 tbs68 tb68 100
vt69 ts69 0 {(code > 69) ? vdd : 0}
vtb69 tbs69 0 {(code > 69) ? 0 : vdd}
rt69 ts69 t69 100
rtb69 tbs69 tb69 100
vt70 ts70 0 {(code > 70) ? vdd : 0}
vtb70 tbs70 0 {(code > 70) ? 0 : vdd}
rt70 ts70 t70 100
rtb70 tbs70 tb70 100
vt71 ts71 0 {(code > 71) ? vdd : 0}
vtb71 tbs71 0 {(code > 71) ? 0 : vdd}
rt71 ts71 t71 100
rtb71 tbs71 tb71 100
vt72 ts72 0 {(code > 72) ? vdd : 0}
vtb72 tbs72 0 {(code > 72) ? 0 : vdd}
rt72 ts72 t72 100
rtb72 tbs72 tb72 100
vt73 ts73 0 {(code > 73) ? vdd : 0}
vtb73 tbs73 0 {(code > 73) ? 0 : vdd}
rt73 ts73 t73 100
rtb73 tbs73 tb73 100
vt74 ts74 0 {(code > 74) ? vdd : 0}
vtb74 tbs74 0 {(code > 74) ? 0 : vdd}
rt74 ts74 t74 100
rtb74 tbs74 tb74 100
vt75 ts75 0 {(code > 75) ? vdd : 0}
vtb75 tbs75 0 {(code > 75) ? 0 : vdd}
rt75 ts75 t75 100
rtb75 tbs75 tb75 100
vt76 ts76 0 {(code > 76) ? vdd : 0}
vtb76 tbs76 0 {(code > 76) ? 0 : vdd}
rt76 ts76 t76 100
rtb76 tbs76 tb76 100
vt77 ts77 0 {(code > 77) ? vdd : 0}
vtb77 tbs77 0 {(code > 77) ? 0 : vdd}
rt77 ts77 t77 100
rtb77 tbs77 tb77 100
vt78 ts78 0 {(code > 78) ? vdd : 0}
vtb78 tbs78 0 {(code > 78) ? 0 : vdd}
rt78 ts78 t78 100
rtb78 tbs78 tb78 100
vt79 ts79 0 {(code > 79) ? vdd : 0}
vtb79 tbs79 0 {(code > 79) ? 0 : vdd}
rt79 ts79 t79 100
rtb79 tbs79 tb79 100
vt80 ts80 0 {(code > 80) ? vdd : 0}
vtb80 tbs80 0 {(code > 80) ? 0 : vdd}
rt80 ts80 t80 100
rtb80 tbs80 tb80 100
vt81 ts81 0 {(code > 81) ? vdd : 0}
vtb81 tbs81 0 {(code > 81) ? 0 : vdd}
rt81 ts81 t81 100
rtb81 tbs81 tb81 100
vt82 ts82 0 {(code > 82) ? vdd : 0}
vtb82 tbs82 0 {(code > 82) ? 0 : vdd}
rt82 ts82 t82 100
rtb82 tbs82 tb82 100
vt83 ts83 0 {(code > 83) ? vdd : 0}
vtb83 tbs83 0 {(code > 83) ? 0 : vdd}
rt83 ts83 t83 100
rtb83 tbs83 tb83 100
vt84 ts84 0 {(code > 84) ? vdd : 0}
vtb84 tbs84 0 {(code > 84) ? 0 : vdd}
rt84 ts84 t84 100
rtb84 tbs84 tb84 100
vt85 ts85 0 {(code > 85) ? vdd : 0}
vtb85 tbs85 0 {(code > 85) ? 0 : vdd}
rt85 ts85 t85 100
rtb85 tbs85 tb85 100
vt86 ts86 0 {(code > 86) ? vdd : 0}
vtb86 tbs86 0 {(code > 86) ? 0 : vdd}
rt86 ts86 t86 100
rtb86 tbs86 tb86 100
vt87 ts87 0 {(code > 87) ? vdd : 0}
vtb87 tbs87 0 {(code > 87) ? 0 : vdd}
rt87 ts87 t87 100
rtb87 tbs87 tb87 100
vt88 ts88 0 {(code > 88) ? vdd : 0}
vtb88 tbs88 0 {(code > 88) ? 0 : vdd}
rt88 ts88 t88 100
rtb88 tbs88 tb88 100
vt89 ts89 0 {(code > 89) ? vdd : 0}
vtb89 tbs89 0 {(code > 89) ? 0 : vdd}
rt89 ts89 t89 100
rtb89 tbs89 tb89 100
vt90 ts90 0 {(code > 90) ? vdd : 0}
vtb90 tbs90 0 {(code > 90) ? 0 : vdd}
rt90 ts90 t90 100
rtb90 tbs90 tb90 100
vt91 ts91 0 {(code > 91) ? vdd : 0}
vtb91 tbs91 0 {(code > 91) ? 0 : vdd}
rt91 ts91 t91 100
rtb91 tbs91 tb91 100
vt92 ts92 0 {(code > 92) ? vdd : 0}
vtb92 tbs92 0 {(code > 92) ? 0 : vdd}
rt92 ts92 t92 100
rtb92 tbs92 tb92 100
vt93 ts93 0 {(code > 93) ? vdd : 0}
vtb93 tbs93 0 {(code > 93) ? 0 : vdd}
rt93 ts93 t93 100
rtb93 tbs93 tb93 100
vt94 ts94 0 {(code > 94) ? vdd : 0}
vtb94 tbs94 0 {(code > 94) ? 0 : vdd}
rt94 ts94 t94 100
rtb94 tbs94 tb94 100
vt95 ts95 0 {(code > 95) ? vdd : 0}
vtb95 tbs95 0 {(code > 95) ? 0 : vdd}
rt95 ts95 t95 100
rtb95 tbs95 tb95 100
vt96 ts96 0 {(code > 96) ? vdd : 0}
vtb96 tbs96 0 {(code > 96) ? 0 : vdd}
rt96 ts96 t96 100
rtb96 tbs96 tb96 100
vt97 ts97 0 {(code > 97) ? vdd : 0}
vtb97 tbs97 0 {(code > 97) ? 0 : vdd}
rt97 ts97 t97 100
rtb97 tbs97 tb97 100
vt98 ts98 0 {(code > 98) ? vdd : 0}
vtb98 tbs98 0 {(code > 98) ? 0 : vdd}
rt98 ts98 t98 100
rtb98 tbs98 tb98 100
vt99 ts99 0 {(code > 99) ? vdd : 0}
vtb99 tbs99 0 {(code > 99) ? 0 : vdd}
rt99 ts99 t99 100
rtb99 tbs99 tb99 100
vt100 ts100 0 {(code > 100) ? vdd : 0}
vtb100 tbs100 0 {(code > 100) ? 0 : vdd}
rt100 ts100 t100 100
rtb100 tbs100 tb100 100
vt101 ts101 0 {(code > 101) ? vdd : 0}
vtb101 tbs101 0 {(code > 101) ? 0 : vdd}
rt101 ts101 t101 100
rtb101 tbs101 tb101 100
vt102 ts102 0 {(code > 102) ? vdd : 0}
vtb102 tbs102 0 {(code > 102) ? 0 : vdd}
rt102 ts102 t102 100
rtb102 tbs102 tb102 100
vt103 ts103 0 {(code > 103) ? vdd : 0}
vtb103 tbs103 0 {(code > 103) ? 0 : vdd}
rt103 ts103 t103 100
rtb103 tbs103 tb103 100
vt104 ts104 0 {(code > 104) ? vdd : 0}
vtb104 tbs104 0 {(code > 104) ? 0 : vdd}
rt104 ts104 t104 100
rtb104 tbs104 tb104 100
vt105 ts105 0 {(code > 105) ? vdd : 0}
vtb105 tbs105 0 {(code > 105) ? 0 : vdd}
rt105 ts105 t105 100
rtb105 tbs105 tb105 100
vt106 ts106 0 {(code > 106) ? vdd : 0}
vtb106 tbs106 0 {(code > 106) ? 0 : vdd}
rt106 ts106 t106 100
rtb106 tbs106 tb106 100
vt107 ts107 0 {(code > 107) ? vdd : 0}
vtb107 tbs107 0 {(code > 107) ? 0 : vdd}
rt107 ts107 t107 100
rtb107 tbs107 tb107 100
vt108 ts108 0 {(code > 108) ? vdd : 0}
vtb108 tbs108 0 {(code > 108) ? 0 : vdd}
rt108 ts108 t108 100
rtb108 tbs108 tb108 100
vt109 ts109 0 {(code > 109) ? vdd : 0}
vtb109 tbs109 0 {(code > 109) ? 0 : vdd}
rt109 ts109 t109 100
rtb109 tbs109 tb109 100
vt110 ts110 0 {(code > 110) ? vdd : 0}
vtb110 tbs110 0 {(code > 110) ? 0 : vdd}
rt110 ts110 t110 100
rtb110 tbs110 tb110 100
vt111 ts111 0 {(code > 111) ? vdd : 0}
vtb111 tbs111 0 {(code > 111) ? 0 : vdd}
rt111 ts111 t111 100
rtb111 tbs111 tb111 100
vt112 ts112 0 {(code > 112) ? vdd : 0}
vtb112 tbs112 0 {(code > 112) ? 0 : vdd}
rt112 ts112 t112 100
rtb112 tbs112 tb112 100
vt113 ts113 0 {(code > 113) ? vdd : 0}
vtb113 tbs113 0 {(code > 113) ? 0 : vdd}
rt113 ts113 t113 100
rtb113 tbs113 tb113 100
vt114 ts114 0 {(code > 114) ? vdd : 0}
vtb114 tbs114 0 {(code > 114) ? 0 : vdd}
rt114 ts114 t114 100
rtb114 tbs114 tb114 100
vt115 ts115 0 {(code > 115) ? vdd : 0}
vtb115 tbs115 0 {(code > 115) ? 0 : vdd}
rt115 ts115 t115 100
rtb115 tbs115 tb115 100
vt116 ts116 0 {(code > 116) ? vdd : 0}
vtb116 tbs116 0 {(code > 116) ? 0 : vdd}
rt116 ts116 t116 100
rtb116 tbs116 tb116 100
vt117 ts117 0 {(code > 117) ? vdd : 0}
vtb117 tbs117 0 {(code > 117) ? 0 : vdd}
rt117 ts117 t117 100
rtb117 tbs117 tb117 100
vt118 ts118 0 {(code > 118) ? vdd : 0}
vtb118 tbs118 0 {(code > 118) ? 0 : vdd}
rt118 ts118 t118 100
rtb118 tbs118 tb118 100
vt119 ts119 0 {(code > 119) ? vdd : 0}
vtb119 tbs119 0 {(code > 119) ? 0 : vdd}
rt119 ts119 t119 100
rtb119 tbs119 tb119 100
vt120 ts120 0 {(code > 120) ? vdd : 0}
vtb120 tbs120 0 {(code > 120) ? 0 : vdd}
rt120 ts120 t120 100
rtb120 tbs120 tb120 100
vt121 ts121 0 {(code > 121) ? vdd : 0}
vtb121 tbs121 0 {(code > 121) ? 0 : vdd}
rt121 ts121 t121 100
rtb121 tbs121 tb121 100
vt122 ts122 0 {(code > 122) ? vdd : 0}
vtb122 tbs122 0 {(code > 122) ? 0 : vdd}
rt122 ts122 t122 100
rtb122 tbs122 tb122 100
vt123 ts123 0 {(code > 123) ? vdd : 0}
vtb123 tbs123 0 {(code > 123) ? 0 : vdd}
rt123 ts123 t123 100
rtb123 tbs123 tb123 100
vt124 ts124 0 {(code > 124) ? vdd : 0}
vtb124 tbs124 0 {(code > 124) ? 0 : vdd}
rt124 ts124 t124 100
rtb124 tbs124 tb124 100
vt125 ts125 0 {(code > 125) ? vdd : 0}
vtb125 tbs125 0 {(code > 125) ? 0 : vdd}
rt125 ts125 t125 100
rtb125 tbs125 tb125 100
vt126 ts126 0 {(code > 126) ? vdd : 0}
vtb126 tbs126 0 {(code > 126) ? 0 : vdd}
rt126 ts126 t126 100
rtb126 tbs126 tb126 100

* C1 and C2 (1 pF each) from the bottom plates to the summing node, which the
* OTA holds; a and b are driven from the output and reference side
xc1 x a cap_cmim w=25.8u l=25.8u
xc2 x b cap_cmim w=25.8u l=25.8u
va a 0 dc {bias} ac 1
vb b 0 dc {bias} ac 0
vx x 0 dc {vcm}

xtrim a b x t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 tb64 tb65 tb66 tb67 tb68 tb69 tb70 tb71 tb72 tb73 tb74 tb75 tb76 tb77 tb78 tb79 tb80 tb81 tb82 tb83 tb84 tb85 tb86 tb87 tb88 tb89 tb90 tb91 tb92 tb93 tb94 tb95 tb96 tb97 tb98 tb99 tb100 tb101 tb102 tb103 tb104 tb105 tb106 tb107 tb108 tb109 tb110 tb111 tb112 tb113 tb114 tb115 tb116 tb117 tb118 tb119 tb120 tb121 tb122 tb123 tb124 tb125 tb126 vdd 0 titrim_trim

.control
set num_threads=1
foreach point 0 64 127
  alterparam code = $point
  reset
  alter @va[acmag] = 1
  alter @vb[acmag] = 0
  ac lin 1 1e6 1e6
  alter @va[acmag] = 0
  alter @vb[acmag] = 1
  ac lin 1 1e6 1e6
end

* Plots ac1 to ac6: a then b driven, at codes 0, 64 and 127
let w = 2*pi*1e6
let ca0 = abs(imag(ac1.vx#branch))/w
let cb0 = abs(imag(ac2.vx#branch))/w
let ca64 = abs(imag(ac3.vx#branch))/w
let cb64 = abs(imag(ac4.vx#branch))/w
let ca127 = abs(imag(ac5.vx#branch))/w
let cb127 = abs(imag(ac6.vx#branch))/w
let r0 = ca0/cb0
let r64 = ca64/cb64
let r127 = ca127/cb127
let step_pct = (r127 - r0)/127*100
let range_pct = (r127 - r0)/2*100
let mid_pct = (r64 - 1)*100
let unit_af = (ca127 - ca0)/127*1e18
let c1_ff = ca0*1e15
echo "c1_ff = $&c1_ff"
echo "step_pct = $&step_pct"
echo "range_pct = $&range_pct"
echo "mid_pct = $&mid_pct"
echo "unit_af = $&unit_af"
.endc
.end
