* Detector integrator amplifier: NMOS-input folded cascode, input and output common mode at vcm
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

* Folding sources, five times a diode that carries a fifth of half the tail plus a fifth of a sink at
* vcm. A source current mirrored from ibias alone left the branch current, a tenth of it, to the
* mirrors' errors, and the output common mode moved from 0.30 V to 0.69 V over the corners.
xpbd vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ source reference diode
xntr vbp vbn vss vss sg13_lv_nmos w=6.4u l=1u ng=2 ad=0.928p as=1.856p pd=7.04u ps=14.08u $ a fifth of half the tail
xnsc vbp vcasn nsg vss sg13_lv_nmos w=1.6u l=0.5u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u $ a fifth of a sink cascode, so the replica sits at the sinks' drain voltage
xnsg nsg vcm vss vss sg13_lv_nmos w=0.48u l=6u ng=1 ad=0.139p as=0.139p pd=1.54u ps=1.54u $ a fifth of a sink, gated by vcm
xs1 foldn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ five diode widths
xs2 foldp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ matches xs1

* PMOS cascodes
xpc1 outn vcasp foldn vdd sg13_lv_pmos w=12u l=0.5u ng=2 ad=1.74p as=3.48p pd=12.6u ps=25.2u $ short and no wider than the headroom needs: its gate capacitance on the folding node set the second pole
xpc2 outp vcasp foldp vdd sg13_lv_pmos w=12u l=0.5u ng=2 ad=1.74p as=3.48p pd=12.6u ps=25.2u $ matches xpc1

* cascode gate follows vdd
xpcb vcasp vcasp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long: about 0.2 V more Vsg than the cascodes
xncb vcasp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2.5 uA, a quarter of the reference

* NMOS cascodes, gate near 0.55 V
xnc1 outn vcasn sinkn vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u $ wide, so the sinks get about 0.2 V
xnc2 outp vcasn sinkp vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u $ matches xnc1
xpcn vcasn ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2.5 uA
xncn vcasn vcasn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ narrow and long, so vcasn sits a saturation voltage above the cascodes' Vgs

* Sinks, about 10 uA each at vcm, gated by both outputs, so a differential output leaves their current
* unchanged and the output common mode settles where they carry the branch current, at vcm
xk1a sinkn outp vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ lv NMOS carries about 24 uA per square at 0.6 V
xk1b sinkn outn vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ other half
xk2a sinkp outp vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ as xk1a
xk2b sinkp outn vss vss sg13_lv_nmos w=0.6u l=3u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ as xk1b

* estimated wire loads
cwfn foldn vss 5f
cwfp foldp vss 5f
.ends titrim_det_ota
