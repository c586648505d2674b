* Detector integrator amplifier: NMOS-input folded cascode with regulated cascodes, input and output common mode at vcm
.subckt titrim_det_ota inp inn outp outn ibias vdd vss vcm

* bias diode, 10 uA from the main OTA's ibias_det sink
xmb ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long L for mirror accuracy against the folding sources

* NMOS reference for the tail
xpn vbn ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 10 uA, one diode width
xnn vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ wide, so the tail keeps a low saturation voltage

* tail, eight times the reference (80 uA)
xmt tail vbn vss vss sg13_lv_nmos w=64u l=1u ng=16 ad=8.7p as=10.15p pd=72.2u ps=84.6u $ about 0.1 V saturation voltage; the pair's sources sit near 0.2 V at ss and 0 C

* input pair, drains are the folding nodes
xm1 foldn inp tail vss sg13_lv_nmos w=24u l=0.5u ng=8 ad=3.48p as=4.35p pd=26.3u ps=32.9u $ 0.5 um for output resistance at the folding node; no wider, as its gate capacitance behind the switches set a pole of the loop
xm2 foldp inn tail vss sg13_lv_nmos w=24u l=0.5u ng=8 ad=3.48p as=4.35p pd=26.3u ps=32.9u $ matches xm1

* Folding sources, four times a replica branch that copies a quarter of half the tail and a quarter of a
* sink at vcm. Every replica device sits at the voltages of the device it copies, since the lv NMOS has an
* Early voltage of a few volts and a ratio error of 1 uA moves the output common mode by about 40 mV.
xntr rtail vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ an eighth of the tail, same finger width
xnr vbp vcm rtail vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ a quarter of xm1, holds xntr at the tail voltage
xnsca vbp vcasnn nsg vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ together a quarter of a sink cascode, one from each side
xnscb vbp vcasnp nsg vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ so the replica sink sits at the sinks' drain voltage
xnsg nsg vcm vss vss sg13_lv_nmos w=0.6u l=6.6u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ a quarter of a sink pair; 10% longer puts the output common mode at vcm over the corners
xpbc1 vbp vcaspn rfold vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ half a cascode finger pair from each side, so rfold sits at the folding nodes' voltage
xpbc2 vbp vcaspp rfold vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ as xpbc1
xpbd rfold vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u $ source reference, one finger of xs1
xs1 foldn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ four reference widths
xs2 foldp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ matches xs1

* PMOS cascodes
xpc1 outn vcaspn foldn vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=2.9p as=5.8p pd=20.58u ps=41.16u $ wide for a low saturation voltage: at ss, 1.08 V and 0 C it keeps only about 0.1 V
xpc2 outp vcaspp foldp vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=2.9p as=5.8p pd=20.58u ps=41.16u $ matches xpc1

* PMOS cascode boosters, 0.25 to 0.7 uA over the corners
* Keep their current low: the folding nodes sit one booster Vsg below vdd and the cascodes need the rest
xbp1 vcaspn foldn vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u $ wide and short for a low Vsg with little gate area on the folding node
xbp2 vcaspp foldp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u $ matches xbp1
xblp1 vcaspn vbn vss vss sg13_lv_nmos w=0.4u l=1u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ load; more current raises the unity-gain frequency at ff and costs gain at ss and 0 C
xblp2 vcaspp vbn vss vss sg13_lv_nmos w=0.4u l=1u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches xblp1

* NMOS cascodes
xnc1 outn vcasnn sinkn vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u $ wide for a low saturation voltage above the sinks
xnc2 outp vcasnp sinkp vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u $ matches xnc1

* NMOS cascode boosters, about 1 uA
* The boosters rail while an output sits at a rail. Coming off it in the detector bench at tt, the run
* stopped on a too small time step; a 10 fF Miller capacitor across each booster cured that case only.
xbn1 vcasnn sinkn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ its Vgs, 0.27 to 0.38 V, sets the sinks' drains; long, so the sinks leave deep triode at ff
xbn2 vcasnp sinkp vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matches xbn1
xbln1 vcasnn ibias vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ load, a tenth of the bias diode
xbln2 vcasnp ibias vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ matches xbln1

* Sinks, 6 to 10 uA a side at vcm, gated by both outputs, so a differential output leaves their current
* unchanged and the output common mode settles where they carry the branch current, at vcm
xk1a sinkn outp vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ lv NMOS carries about 24 uA per square at 0.6 V
xk1b sinkn outn vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ other half
xk2a sinkp outp vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ as xk1a
xk2b sinkp outn vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ as xk1b

.ends titrim_det_ota
