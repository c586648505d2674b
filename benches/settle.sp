* titrim MDAC residue settling after full-scale steps

.param tp=100n

* supplies, references and bias ramp up together, so the run shows the start-up of the bias and the CMFB
Vsupply vdd 0 PWL(0 0 100n {vdd})
Vrefp_src vrefp_s 0 PWL(0 0 100n {vrefp})
Vrefn_src vrefn_s 0 PWL(0 0 100n {vrefn})
Vcm_src vcm_s 0 PWL(0 0 100n {vcm})
* 2 ohm as in the whole-circuit fixture; through 100 ohm the 1 nF would still be charging after the ramp
Rrefp vrefp_s vrefp 2
Rrefn vrefn_s vrefn 2
Rcm vcm_s vcm 2
* decoupling of the reference buffer outside the stage
Crefp vrefp 0 1n
Crefn vrefn 0 1n
Ccm vcm 0 1n
Ibias vdd_bias ibias 20u
Vbias vdd_bias 0 PWL(0 0 100n {vdd})
Xdetdiode ibias_det ibias_det vdd vdd sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* input: 3 start-up cycles at zero, then -FS, +FS, -FS, +FS, -FS differential, one value per cycle
Vinp_src vinp_s 0 PWL(0 0 100n {vcm} {3*tp+1n} {vcm} {3*tp+1.1n} {vcm-0.3} {4*tp+1n} {vcm-0.3} {4*tp+1.1n} {vcm+0.3}
+ {5*tp+1n} {vcm+0.3} {5*tp+1.1n} {vcm-0.3} {6*tp+1n} {vcm-0.3} {6*tp+1.1n} {vcm+0.3}
+ {7*tp+1n} {vcm+0.3} {7*tp+1.1n} {vcm-0.3})
Vinn_src vinn_s 0 PWL(0 0 100n {vcm} {3*tp+1n} {vcm} {3*tp+1.1n} {vcm+0.3} {4*tp+1n} {vcm+0.3} {4*tp+1.1n} {vcm-0.3}
+ {5*tp+1n} {vcm-0.3} {5*tp+1.1n} {vcm+0.3} {6*tp+1n} {vcm+0.3} {6*tp+1.1n} {vcm-0.3}
+ {7*tp+1n} {vcm-0.3} {7*tp+1.1n} {vcm+0.3})
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100

* phases: p1 and p1e high at the start, p1e falls first, p2 high for 45 ns
Vp1 p1_s 0 PULSE({vdd} 0 50.9n 100p 100p {tp-51n} {tp})
Vp1n p1n_s 0 PULSE(0 {vdd} 50.9n 100p 100p {tp-51n} {tp})
Vp1e p1e_s 0 PULSE({vdd} 0 50.2n 100p 100p {tp-50.3n} {tp})
Vp1en p1en_s 0 PULSE(0 {vdd} 50.2n 100p 100p {tp-50.3n} {tp})
Vp2 p2_s 0 PULSE(0 {vdd} 53n 100p 100p {tp-55.1n} {tp})
Vp2n p2n_s 0 PULSE({vdd} 0 53n 100p 100p {tp-55.1n} {tp})
Rp1 p1_s p1 100
Rp1n p1n_s p1n 100
Rp1e p1e_s p1e 100
Rp1en p1en_s p1en 100
Rp2 p2_s p2 100
Rp2n p2n_s p2n 100

* feedback and DAC lines per cycle: D = 0 with s = 0 in the start-up cycles,
* then D = -1, +1, -1 with s = 0, then D = +1, -1 with s = 1
Vf1 f1_s 0 PWL(0 0 {0*tp+53n} 0 {0*tp+53.1n} {vdd} {1*tp-2n} {vdd} {1*tp-1.9n} 0 {1*tp+53n} 0 {1*tp+53.1n} {vdd}
+ {2*tp-2n} {vdd} {2*tp-1.9n} 0 {2*tp+53n} 0 {2*tp+53.1n} {vdd} {3*tp-2n} {vdd} {3*tp-1.9n} 0
+ {3*tp+53n} 0 {3*tp+53.1n} {vdd} {4*tp-2n} {vdd} {4*tp-1.9n} 0 {4*tp+53n} 0 {4*tp+53.1n} {vdd}
+ {5*tp-2n} {vdd} {5*tp-1.9n} 0 {5*tp+53n} 0 {5*tp+53.1n} {vdd} {6*tp-2n} {vdd} {6*tp-1.9n} 0)
Vf1n f1n_s 0 PWL(0 {vdd} {0*tp+53n} {vdd} {0*tp+53.1n} 0 {1*tp-2n} 0 {1*tp-1.9n} {vdd} {1*tp+53n} {vdd} {1*tp+53.1n} 0
+ {2*tp-2n} 0 {2*tp-1.9n} {vdd} {2*tp+53n} {vdd} {2*tp+53.1n} 0 {3*tp-2n} 0 {3*tp-1.9n} {vdd}
+ {3*tp+53n} {vdd} {3*tp+53.1n} 0 {4*tp-2n} 0 {4*tp-1.9n} {vdd} {4*tp+53n} {vdd} {4*tp+53.1n} 0
+ {5*tp-2n} 0 {5*tp-1.9n} {vdd} {5*tp+53n} {vdd} {5*tp+53.1n} 0 {6*tp-2n} 0 {6*tp-1.9n} {vdd})
Rf1 f1_s f1 100
Rf1n f1n_s f1n 100
Vh1 h1_s 0 PWL(0 0 {6*tp+53n} 0 {6*tp+53.1n} {vdd} {7*tp-2n} {vdd} {7*tp-1.9n} 0)
Vh1n h1n_s 0 PWL(0 {vdd} {6*tp+53n} {vdd} {6*tp+53.1n} 0 {7*tp-2n} 0 {7*tp-1.9n} {vdd})
Rh1 h1_s h1 100
Rh1n h1n_s h1n 100
Vl1 l1_s 0 PWL(0 0 {7*tp+53n} 0 {7*tp+53.1n} {vdd} {8*tp-2n} {vdd} {8*tp-1.9n} 0)
Vl1n l1n_s 0 PWL(0 {vdd} {7*tp+53n} {vdd} {7*tp+53.1n} 0 {8*tp-2n} 0 {8*tp-1.9n} {vdd})
Rl1 l1_s l1 100
Rl1n l1n_s l1n 100
Vz1 z1_s 0 PWL(0 0)
Vz1n z1n_s 0 PWL(0 {vdd})
Rz1 z1_s z1 100
Rz1n z1n_s z1n 100
Vf2 f2_s 0 PWL(0 0 {6*tp+53n} 0 {6*tp+53.1n} {vdd} {7*tp-2n} {vdd} {7*tp-1.9n} 0 {7*tp+53n} 0 {7*tp+53.1n} {vdd}
+ {8*tp-2n} {vdd} {8*tp-1.9n} 0)
Vf2n f2n_s 0 PWL(0 {vdd} {6*tp+53n} {vdd} {6*tp+53.1n} 0 {7*tp-2n} 0 {7*tp-1.9n} {vdd} {7*tp+53n} {vdd} {7*tp+53.1n} 0
+ {8*tp-2n} 0 {8*tp-1.9n} {vdd})
Rf2 f2_s f2 100
Rf2n f2n_s f2n 100
Vh2 h2_s 0 PWL(0 0 {4*tp+53n} 0 {4*tp+53.1n} {vdd} {5*tp-2n} {vdd} {5*tp-1.9n} 0)
Vh2n h2n_s 0 PWL(0 {vdd} {4*tp+53n} {vdd} {4*tp+53.1n} 0 {5*tp-2n} 0 {5*tp-1.9n} {vdd})
Rh2 h2_s h2 100
Rh2n h2n_s h2n 100
Vl2 l2_s 0 PWL(0 0 {3*tp+53n} 0 {3*tp+53.1n} {vdd} {4*tp-2n} {vdd} {4*tp-1.9n} 0 {5*tp+53n} 0 {5*tp+53.1n} {vdd}
+ {6*tp-2n} {vdd} {6*tp-1.9n} 0)
Vl2n l2n_s 0 PWL(0 {vdd} {3*tp+53n} {vdd} {3*tp+53.1n} 0 {4*tp-2n} 0 {4*tp-1.9n} {vdd} {5*tp+53n} {vdd} {5*tp+53.1n} 0
+ {6*tp-2n} 0 {6*tp-1.9n} {vdd})
Rl2 l2_s l2 100
Rl2n l2n_s l2n 100
Vz2 z2_s 0 PWL(0 0 {0*tp+53n} 0 {0*tp+53.1n} {vdd} {1*tp-2n} {vdd} {1*tp-1.9n} 0 {1*tp+53n} 0 {1*tp+53.1n} {vdd}
+ {2*tp-2n} {vdd} {2*tp-1.9n} 0 {2*tp+53n} 0 {2*tp+53.1n} {vdd} {3*tp-2n} {vdd} {3*tp-1.9n} 0)
Vz2n z2n_s 0 PWL(0 {vdd} {0*tp+53n} {vdd} {0*tp+53.1n} 0 {1*tp-2n} 0 {1*tp-1.9n} {vdd} {1*tp+53n} {vdd} {1*tp+53.1n} 0
+ {2*tp-2n} 0 {2*tp-1.9n} {vdd} {2*tp+53n} {vdd} {2*tp+53.1n} 0 {3*tp-2n} 0 {3*tp-1.9n} {vdd})
Rz2 z2_s z2 100
Rz2n z2n_s z2n 100

* stage
Xb1p vinp c1p p1 p1n vdd 0 titrim_bootstrap scale=1
Xb2p vinp c2p p1 p1n vdd 0 titrim_bootstrap scale=1
Xb1n vinn c1n p1 p1n vdd 0 titrim_bootstrap scale=1
Xb2n vinn c2n p1 p1n vdd 0 titrim_bootstrap scale=1
Xboost p1e p1en vcm rel vdd 0 titrim_booster
Xmdac c1p c2p c1n c2n xp xn voutp voutn vrefp vrefn vcm rel
+ f1 f1n f2 f2n h1 h1n l1 l1n z1 z1n h2 h2n l2 l2n z2 z2n vdd 0 titrim_mdac
Xota xn xp voutp voutn vcmfb ibias ibias_det vdd 0 vcmref p1 p1n titrim_ota
Xcmfb voutp voutn vcm vcmfb p1 p1n p2 p2n vdd 0 vcmref titrim_cmfb

* loads: the detector's input branch (its own bootstrapped switches and 600 fF per side) on the
* input, next stage 0.5 pF and detector residue capacitor 0.3 pF on the outputs
Xbdp vinp vdp p1 p1n vdd 0 titrim_bootstrap scale=0.79
Xbdn vinn vdn p1 p1n vdd 0 titrim_bootstrap scale=0.79
Xdetinp vdp vcm cap_cmim w=19.95u l=19.95u
Xdetinn vdn vcm cap_cmim w=19.95u l=19.95u
Xnextp voutp vcm cap_cmim w=18.2u l=18.2u
Xnextn voutn vcm cap_cmim w=18.2u l=18.2u
Xdetp voutp vcm cap_cmim w=14.09u l=14.09u
Xdetn voutn vcm cap_cmim w=14.09u l=14.09u
* estimated trim array loads, one per side: 0.3 pF of units and switch junctions on each bottom plate,
* and the 7 fF bridge capacitor in series with the units (half on each bottom plate) to the summing node
Cu1p c1p 0 0.3p
Cu2p c2p 0 0.3p
Cbxp xp bridgep 7f
Cbap bridgep c1p 150f
Cbbp bridgep c2p 150f
Cwbp bridgep 0 20f
Cu1n c1n 0 0.3p
Cu2n c2n 0 0.3p
Cbxn xn bridgen 7f
Cban bridgen c1n 150f
Cbbn bridgen c2n 150f
Cwbn bridgen 0 20f
* DC path for the floating bridge nodes only
Rbdp bridgep vcm 1e9
Rbdn bridgen vcm 1e9

* decision bookkeeping for the measurement: D of each cycle as the DAC lines above set it
Vdhi dhi 0 PWL(0 0 {4*tp+53n} 0 {4*tp+53.1n} {vdd} {5*tp-2n} {vdd} {5*tp-1.9n} 0 {6*tp+53n} 0 {6*tp+53.1n} {vdd}
+ {7*tp-2n} {vdd} {7*tp-1.9n} 0)
Vdlo dlo 0 PWL(0 0 {3*tp+53n} 0 {3*tp+53.1n} {vdd} {4*tp-2n} {vdd} {4*tp-1.9n} 0 {5*tp+53n} 0 {5*tp+53.1n} {vdd}
+ {6*tp-2n} {vdd} {6*tp-1.9n} 0 {7*tp+53n} 0 {7*tp+53.1n} {vdd} {8*tp-2n} {vdd} {8*tp-1.9n} 0)

.control
set num_threads=1
save vinp_s vinn_s p1e p2 voutp voutn dhi dlo vrefp vrefn vdd vcm

* 45 ns amplify phase
tran 0.1n 800n
wrdata settle_short.txt v(vinp_s)-v(vinn_s) v(p1e) v(p2) v(voutp)-v(voutn) v(dhi) v(dlo) v(vrefp)-v(vrefn) v(vdd)
+ (v(voutp)+v(voutn))/2 v(vcm)

* the same cycles with a 195 ns amplify phase give the final values
alterparam tp=250n
reset
tran 0.1n 2000n
wrdata settle_final.txt v(vinp_s)-v(vinn_s) v(p1e) v(p2) v(voutp)-v(voutn) v(dhi) v(dlo) v(vrefp)-v(vrefn) v(vdd)
+ (v(voutp)+v(voutn))/2 v(vcm)
.endc
.end
