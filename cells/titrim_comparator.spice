* StrongARM comparator with NOR SR latch, evaluates while clk is high
.subckt titrim_comparator inp inn outp outn clk clk_n vdd vss

* clk_n is not used.

* input pair
* small, to keep the kickback charge low; about 6 mV offset sigma on its own
xm1 p inp tail vss sg13_lv_nmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xm2 q inn tail vss sg13_lv_nmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* tail switch
* wide and short, so the pair starts the decision with about 100 uA
xm0 tail clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* cross-coupled latch
* 0.2u length trims their threshold mismatch, which reaches the input divided by the pair gain
xm3 x y p vss sg13_lv_nmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 y x q vss sg13_lv_nmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm5 x y vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm6 y x vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reset
* small, since the reset phase lasts 50 ns
xm7 x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm8 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm9 p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm10 q clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* output buffers
* Buffer x and y with equal inverters so that their load does not depend on the last decision.
* Loading them with the latch gates directly gave a few mV of hysteresis.
xbufx a x vdd vss sg13g2_inv_1
xbufy b y vdd vss sg13g2_inv_1

* SR latch
* a rises when inp wins, which sets outp
xsetp outp b outn vdd vss sg13g2_nor2_1
xsetn outn a outp vdd vss sg13g2_nor2_1

* No estimated wire loads here: the detector draws this comparator, and its extraction gives the wiring
* that LVS would refuse as ideal capacitors. The sub-ADC carries the loads of its comparators' ports.
.ends titrim_comparator
