titrim clock phases and decision path timing
* The clock generator drives the sub-ADC and the swap logic over five cycles. The sub-ADC input sits
* 1 mV past a threshold in every cycle (D = +1, -1, +1, -1, then 0) while pn changes once, so every
* cycle turns on a different pair of switch lines.

* supplies, one per block so that each block's power can be read
* They ramp up over 10 ns with the references, which gives every latch a defined start.
vclk vddclk 0 pwl(0 0 10n {vdd})
vadc vddadc 0 pwl(0 0 10n {vdd})
vswp vddswp 0 pwl(0 0 10n {vdd})
vrp vrefp0 0 pwl(0 0 10n {vrefp})
vrn vrefn0 0 pwl(0 0 10n {vrefn})
vcmsrc vcm0 0 pwl(0 0 10n {vcm})
rrp vrefp0 vrefp 20
rrn vrefn0 vrefn 20
rcm vcm0 vcm 20
* decoupling of the reference buffer outside the stage
crp vrefp 0 20p
crn vrefn 0 20p
ccm vcm 0 20p

* clock and logic inputs through 100 ohm with 100 ps edges
vck clk0 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rck clk0 clk 100
vws ws0 0 pwl(0 0 255n 0 255.1n {vdd} 355n {vdd} 355.1n 0)
rws ws0 win_start 100
vpn pn0 0 pwl(0 0 10n {vdd} 255n {vdd} 255.1n 0)
rpn pn0 pn 100

* sub-ADC input, changed 5 ns into each p1
bvd vd 0 v = pwl(time, 0, 0.151, 155n, 0.151, 156n, -0.151, 255n, -0.151, 256n, 0.151,
+ 355n, 0.151, 356n, -0.151, 455n, -0.151, 456n, 0.149, 1u, 0.149)
binp vinp0 0 v = v(vcm) + 0.5*v(vd)
binn vinn0 0 v = v(vcm) - 0.5*v(vd)
rinp vinp0 vinp 100
rinn vinn0 vinn 100
* estimated wire load of the input routing
cwinp vinp 0 30f
cwinn vinn 0 30f

xclk clk win_start p1 p1_n p1e p1e_n p2 p2_n lat lat_n dlat dlat_n wrst wrst_n vddclk 0 titrim_clkgen
xadc vinp vinn vrefp vrefn vcm p1 p1_n p1e p1e_n lat lat_n d_hi d_lo ovr vddadc 0 titrim_subadc
xswap d_hi d_lo pn p2 p2_n f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n vddswp 0 titrim_swap

* estimated loads of the blocks not in this bench
* p1: MDAC and detector bottom-plate switches and the bootstrap clocks
cp1 p1 0 500f
cp1n p1_n 0 500f
* p1e: MDAC and detector summing-node switches
cp1e p1e 0 300f
cp1en p1e_n 0 300f
* p2: CMFB and detector switches
cp2 p2 0 200f
cp2n p2_n 0 200f
* dlat: detector comparator clock; wrst: detector integrator reset switches
cdlat dlat 0 30f
cdlatn dlat_n 0 30f
cwrst wrst 0 50f
cwrstn wrst_n 0 50f
* d_hi, d_lo, ovr: logic flip-flops and wiring
cdhi d_hi 0 5f
cdlo d_lo 0 5f
covr ovr 0 5f
* switch lines: about 50 fF of MDAC switch gates and 20 fF of wiring each
cf1 f1 0 70f
cf1n f1_n 0 70f
cf2 f2 0 70f
cf2n f2_n 0 70f
ch1 h1 0 70f
ch1n h1_n 0 70f
cl1 l1 0 70f
cl1n l1_n 0 70f
cz1 z1 0 70f
cz1n z1_n 0 70f
ch2 h2 0 70f
ch2n h2_n 0 70f
cl2 l2 0 70f
cl2n l2_n 0 70f
cz2 z2 0 70f
cz2n z2_n 0 70f

.control
set num_threads=1
save v(vddclk) vclk#branch vadc#branch vswp#branch v(clk) v(p1) v(p1e) v(p2) v(lat) v(dlat) v(wrst)
+ v(f1) v(f2) v(h1) v(l1) v(z1) v(h2) v(l2) v(z2) v(d_hi) v(d_lo)
+ v(xswap.sell2) v(xswap.selh2) v(xswap.sell1) v(xswap.selz1)
tran 1n 560n 0 2n
let vh = 0.5*v(vddclk)[length(time)-1]

* phase timing in the third cycle
* lat and p2 first rise with the supply ramp, so their edge counts start one higher
meas tran tclkf when v(clk)=vh fall=3
meas tran tlat when v(lat)=vh rise=4
meas tran tp1ef when v(p1e)=vh fall=3
meas tran tp1f when v(p1)=vh fall=3
meas tran tp2r when v(p2)=vh rise=4
meas tran tp2f when v(p2)=vh fall=4
meas tran tp1r when v(p1)=vh rise=4
meas tran tp1er when v(p1e)=vh rise=4
let gap_p1_p2_ns = 1e9*(tp2r - tp1f)
let gap_p2_p1_ns = 1e9*(tp1r - tp2f)
let p2_width_ns = 1e9*(tp2f - tp2r)
let p1e_lead_ns = 1e9*(tp1f - tp1ef)
let p1e_delay_ns = 1e9*(tp1ef - tclkf)
let lat_delay_ns = 1e9*(tlat - tclkf)
let p2_after_lat_ns = 1e9*(tp2r - tlat)
let p1e_rise_skew_ns = 1e9*(tp1er - tp1r)
meas tran tdlr when v(dlat)=vh rise=3
meas tran tdlf when v(dlat)=vh fall=3
meas tran tp2f3 when v(p2)=vh fall=3
let dlat_after_p2_ns = 1e9*(tdlr - tp2f3)
let dlat_fall_ns = 1e9*(tdlf - tclkf)
meas tran twr when v(wrst)=vh rise=1
meas tran twf when v(wrst)=vh fall=1
let wrst_width_ns = 1e9*(twf - twr)

* decision path, cycles two to five
meas tran tl2 when v(lat)=vh rise=3
meas tran tl3 when v(lat)=vh rise=4
meas tran tl4 when v(lat)=vh rise=5
meas tran tl5 when v(lat)=vh rise=6
meas tran tp2r2 when v(p2)=vh rise=3
meas tran tp2r4 when v(p2)=vh rise=5
meas tran tp2r5 when v(p2)=vh rise=6
meas tran tb1 when v(f1)=vh rise=1
meas tran tb2 when v(l2)=vh rise=1
meas tran tc1 when v(f1)=vh rise=2
meas tran tc2 when v(h2)=vh rise=1
meas tran td1 when v(f2)=vh rise=2
meas tran td2 when v(l1)=vh rise=1
meas tran te1 when v(f2)=vh rise=3
meas tran te2 when v(z1)=vh rise=1
meas tran tsb when v(xswap.sell2)=vh rise=1 td=200n
meas tran tsc when v(xswap.selh2)=vh rise=1 td=300n
meas tran tsd when v(xswap.sell1)=vh rise=1 td=400n
meas tran tse when v(xswap.selz1)=vh rise=1 td=500n
let swap_b = max(tb1, tb2) - tl2
let swap_c = max(tc1, tc2) - tl3
let swap_d = max(td1, td2) - tl4
let swap_e = max(te1, te2) - tl5
let swap_delay_ns = 1e9*max(max(swap_b, swap_c), max(swap_d, swap_e))
let decode_b = tsb - tl2
let decode_c = tsc - tl3
let decode_d = tsd - tl4
let decode_e = tse - tl5
let decode_ns = 1e9*max(max(decode_b, decode_c), max(decode_d, decode_e))
let decode_margin_ns = 1e9*min(min(tp2r2 - tsb, tp2r - tsc), min(tp2r4 - tsd, tp2r5 - tse))

* lines that must stay off in each cycle
let offb = v(f2) + v(h1) + v(l1) + v(z1) + v(h2) + v(z2)
let offc = v(f2) + v(h1) + v(l1) + v(z1) + v(l2) + v(z2)
let offd = v(f1) + v(h1) + v(z1) + v(h2) + v(l2) + v(z2)
let offe = v(f1) + v(h1) + v(l1) + v(h2) + v(l2) + v(z2)
meas tran glb max offb from=190n to=240n
meas tran glc max offc from=290n to=340n
meas tran gld max offd from=390n to=440n
meas tran gle max offe from=490n to=540n
let swap_glitch_v = max(max(glb, glc), max(gld, gle))

* power over cycles two to five
meas tran iclk avg vclk#branch from=150n to=550n
meas tran iadc avg vadc#branch from=150n to=550n
meas tran iswp avg vswp#branch from=150n to=550n
let clkgen_power_uw = -1e6*iclk*v(vddclk)[length(time)-1]
let subadc_power_uw = -1e6*iadc*v(vddclk)[length(time)-1]
let swap_power_uw = -1e6*iswp*v(vddclk)[length(time)-1]
let decision_power_uw = clkgen_power_uw + subadc_power_uw

rusage time
print gap_p1_p2_ns gap_p2_p1_ns p2_width_ns p1e_lead_ns p1e_delay_ns lat_delay_ns p2_after_lat_ns p1e_rise_skew_ns
print dlat_after_p2_ns dlat_fall_ns wrst_width_ns
print swap_delay_ns decode_ns decode_margin_ns swap_glitch_v
print clkgen_power_uw subadc_power_uw swap_power_uw decision_power_uw
.endc
.end
