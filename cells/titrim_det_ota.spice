* Detector integrator amplifier: PMOS-input folded cascode, input common mode near vrefn, output common mode at vcm
.subckt titrim_det_ota inp inn outp outn ibias vdd vss vcm

* Bias diode, 10 uA from the main OTA's ibias_det sink
xmb ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* long L for mirror accuracy against the tail and load sources

* Tail, eight times the diode (80 uA)
xmt tail ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=4.64p as=5.8p pd=34.3u ps=42.9u
* eight fingers of the diode's width; the integrator must settle in p2

* Input pair, drains are the folding nodes
xm1 foldn inp tail vdd sg13_lv_pmos w=24u l=0.3u ng=8 ad=3.48p as=4.35p pd=26.3u ps=32.9u
* wide for weak inversion at 40 uA; short, to keep gate capacitance off the summing node
xm2 foldp inn tail vdd sg13_lv_pmos w=24u l=0.3u ng=8 ad=3.48p as=4.35p pd=26.3u ps=32.9u
* matches xm1

* Folding sinks, 50 uA each: a fixed part and a part gated by both outputs.
* The gated part carries its share only when the output common mode equals
* vcm, since the replica below sets vbs with the same devices gated by vcm.
xs1 foldn vbs vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u
* five times the replica diode, 30 uA
xs2 foldp vbs vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u
* matches xs1
xs1a foldn outp vss vss sg13_lv_nmos w=1.1u l=3u ng=1 ad=0.319p as=0.319p pd=2.78u ps=2.78u
* two and a half times the replica's gated device, 10 uA at vcm; long, as the
* lv NMOS carries 24 uA per square at 0.6 V
xs1b foldn outn vss vss sg13_lv_nmos w=1.1u l=3u ng=1 ad=0.319p as=0.319p pd=2.78u ps=2.78u
* other half, so a differential output leaves the sink current unchanged
xs2a foldp outp vss vss sg13_lv_nmos w=1.1u l=3u ng=1 ad=0.319p as=0.319p pd=2.78u ps=2.78u
* as xs1a
xs2b foldp outn vss vss sg13_lv_nmos w=1.1u l=3u ng=1 ad=0.319p as=0.319p pd=2.78u ps=2.78u
* as xs1b

* NMOS cascodes, regulated: the NMOS sinks have little output resistance at this
* headroom, so a local amplifier per side holds the folding node
xc1 outn regn foldn vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u
* wide for a low Vgs at 10 uA, which keeps the regulated gate low
xc2 outp regp foldp vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u
* matches xc1
xr1 regn foldn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 2.5 uA: its Vgs sets the folding node near 0.3 V
xr2 regp foldp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* matches xr1
xrl1 regn ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* a quarter of the diode, 2.5 uA
xrl2 regp ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* matches xrl1

* PMOS loads and cascodes
xp1 srcn ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* 10 uA, one diode width
xp2 srcp ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* matches xp1
xpc1 outn vcasp srcn vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=3.48p pd=17.2u ps=25.7u
* wide, so its Vsg is well below that of the cascode bias diode
xpc2 outp vcasp srcp vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=3.48p pd=17.2u ps=25.7u
* matches xpc1

* Cascode bias follows vdd, so the loads keep their headroom at 1.08 V and
* the cascodes theirs at 1.32 V with the output at vcm
xpcb vcasp vcasp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* narrow and long: about 0.2 V more Vsg than the cascodes at a sixth of their current
xncb vcasp vbs vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 2.5 uA sink for the diode above, a quarter of the replica diode

* Sink replica: 9 uA shared by a diode, one fifth of a fixed sink, and a
* device gated by vcm, two fifths of a gated pair
xpbs vbs ibias vdd vdd sg13_lv_pmos w=3.6u l=1u ng=1 ad=1.04p as=1.04p pd=7.78u ps=7.78u
* 9 uA, 10% short of one fifth of a folding node's 50 uA: the gated sinks make up
* the rest, which lifts the output common mode about 50 mV and keeps it above
* 0.5 V at ss, where the comparator needs it
xnbs vbs vbs vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* diode that sets vbs
xnbg vbs vcm vss vss sg13_lv_nmos w=0.5u l=3u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* the common-mode reference, 4 uA: gated by vcm as the sinks are by the outputs

.ends titrim_det_ota
