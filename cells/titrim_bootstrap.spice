* Bootstrapped NMOS bottom-plate switch, scaled to its capacitor group
* scale = 1 for a 1 pF group; every device that sets the tracking time constant scales with it
.subckt titrim_bootstrap vin vout ph ph_n vdd vss params: scale=1

* boost capacitor, top plate on the boosted node
Xboost top bottom cap_cmim w={12.9u*sqrt(scale)} l={12.9u*sqrt(scale)} $ 0.25 pF at scale 1, ten times the switch gate, so the gate reaches vin + 0.9 vdd

* charge the capacitor to vdd while ph is low
Xcharge vdd gate top top sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ charges the boost capacitor within the 50 ns off phase
Xbottom bottom ph_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ grounds the bottom plate while off

* connect the capacitor across the switch gate and source while ph is high
Xtop gate pgate top top sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ lifts the gate within 0.2 ns
Xfollow bottom gate vin vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ drives the bottom plate from the input
Xpreset pgate ph vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds the top switch off while ph is low
Xpgate pgate gate bottom vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ keeps the top switch on while the gate is boosted
Xkick pgate ph bottom vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ starts the top switch at each rising ph edge, so no state can stick

* gate discharge, split so no device sees more than vdd
Xguard gate vdd guard vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ takes the boosted voltage off the lower device
Xdischarge guard ph_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pulls the gate low while off

* sampling switch
Xswitch vout gate vin vss sg13_lv_nmos w={12u*scale} l=0.13u ng=4 ad={12u*scale*0.145u} as={12u*scale*0.2175u}
+ pd={12u*scale*1.058} ps={12u*scale*1.587} $ 12 um per pF, about 40 ohm, keeps the time constant near 50 ps

* estimated wire load
Cwire vout vss {20f*scale}
.ends titrim_bootstrap
