* Bootstrapped NMOS bottom-plate switch, scaled to its capacitor group
* scale is the group's whole capacitance against one MDAC group (1 pF with about 0.2 pF of switches, trim
* and wiring). Every device scales with it, the gate-node helpers too, so the boost ratio and the switch
* resistance times the group's capacitance stay the same. The detector's group (600 fF with its p2 short
* and the drawn layout's wiring) runs at 0.79, centred on the extracted layout. 0.66 had centred the
* schematic, and on the layout it sampled 16 to 42 ps after C1 and C2.
.subckt titrim_bootstrap vin vout ph ph_n vdd vss params: scale=1

* boost capacitor, top plate on the boosted node
Xboost top bottom cap_cmim w={12.9u*sqrt(scale)} l={12.9u*sqrt(scale)} $ 0.25 pF at scale 1, ten times the switch gate, so the gate reaches vin + 0.9 vdd

* charge the capacitor to vdd while ph is low
Xcharge vdd gate top top sg13_lv_pmos w={2u*scale} l=0.13u ad={0.58p*scale} as={0.58p*scale} pd={2*(2u*scale+0.29u)} ps={2*(2u*scale+0.29u)} $ charges the boost capacitor within the 50 ns off phase
Xbottom bottom ph_n vss vss sg13_lv_nmos w={2u*scale} l=0.13u ad={0.58p*scale} as={0.58p*scale} pd={2*(2u*scale+0.29u)} ps={2*(2u*scale+0.29u)} $ grounds the bottom plate while off

* connect the capacitor across the switch gate and source while ph is high
Xtop gate pgate top top sg13_lv_pmos w={4u*scale} l=0.13u ad={1.16p*scale} as={1.16p*scale} pd={2*(4u*scale+0.29u)} ps={2*(4u*scale+0.29u)} $ lifts the gate within 0.2 ns
Xfollow bottom gate vin vss sg13_lv_nmos w={4u*scale} l=0.13u ad={1.16p*scale} as={1.16p*scale} pd={2*(4u*scale+0.29u)} ps={2*(4u*scale+0.29u)} $ drives the bottom plate from the input
Xpreset pgate ph vdd vdd sg13_lv_pmos w={1u*scale} l=0.13u ad={0.29p*scale} as={0.29p*scale} pd={2*(1u*scale+0.29u)} ps={2*(1u*scale+0.29u)} $ holds the top switch off while ph is low
Xpgate pgate gate bottom vss sg13_lv_nmos w={1u*scale} l=0.13u ad={0.29p*scale} as={0.29p*scale} pd={2*(1u*scale+0.29u)} ps={2*(1u*scale+0.29u)} $ keeps the top switch on while the gate is boosted
Xkick pgate ph bottom vss sg13_lv_nmos w={1u*scale} l=0.13u ad={0.29p*scale} as={0.29p*scale} pd={2*(1u*scale+0.29u)} ps={2*(1u*scale+0.29u)} $ starts the top switch at each rising ph edge, so no state can stick

* gate discharge, split so no device sees more than vdd
Xguard gate vdd guard vss sg13_lv_nmos w={2u*scale} l=0.13u ad={0.58p*scale} as={0.58p*scale} pd={2*(2u*scale+0.29u)} ps={2*(2u*scale+0.29u)} $ takes the boosted voltage off the lower device
Xdischarge guard ph_n vss vss sg13_lv_nmos w={2u*scale} l=0.13u ad={0.58p*scale} as={0.58p*scale} pd={2*(2u*scale+0.29u)} ps={2*(2u*scale+0.29u)} $ pulls the gate low while off

* sampling switch
Xswitch vout gate vin vss sg13_lv_nmos w={12u*scale} l=0.13u ng=4 ad={12u*scale*0.145u} as={12u*scale*0.2175u}
+ pd={12u*scale*1.058} ps={12u*scale*1.587} $ 12 um per unit of scale

* estimated wire load
Cwire vout vss {20f*scale}
.ends titrim_bootstrap
