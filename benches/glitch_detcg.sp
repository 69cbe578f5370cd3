* rhc_detcg_1 glitch capture: gated high and low, un-gated in both CLK phases, GCLK into 16 rhc_detff_1

vsupply vpwr 0 {vdd}

* 50 MHz clock, 50 % crossings at 10 ns + 10 ns * k, rises at even k
vclk clk_ideal 0 PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
xclkbuf clk_ideal clk 0 0 vpwr vpwr rhc_buf_4

* EN, four episodes of gating and un-gating
*   A: falls mid CLK-high before the fall at 60 ns (held high), rises mid CLK-low at 85 ns
*   C: falls mid CLK-high before the fall at 140 ns (held low), rises mid CLK-high at 175 ns
*   B: falls 2 ns after the fall at 220 ns (held high), rises 2 ns after the rise at 250 ns
*   D: falls 2 ns before the rise at 310 ns (held low), rises 2 ns before the rise at 350 ns
* The 2 ns margin lies outside the gate's EN setup (up to 1.51 ns at ss_100C_3v00) and hold, which
* the counter checks against the Liberty at every CLK edge.
ven en_ideal 0 PWL(0 {vdd} 54.95n {vdd} 55.05n 0 84.95n 0 85.05n {vdd}
+ 134.95n {vdd} 135.05n 0 174.95n 0 175.05n {vdd}
+ 221.95n {vdd} 222.05n 0 251.95n 0 252.05n {vdd}
+ 307.95n {vdd} 308.05n 0 347.95n 0 348.05n {vdd})
xenbuf en_ideal en 0 0 vpwr vpwr rhc_buf_1

* D of the probed flip-flop, held while un-gated. It moves mid-phase after the last GCLK edge before
* each gating, so that D differs from Q when the gate closes, and again mid-phase before every
* gated CLK edge, so that each of those edges sees a new value.
vdata d_ideal 0 PWL(0 0 54.95n 0 55.05n {vdd} 64.95n {vdd} 65.05n 0 74.95n 0 75.05n {vdd}
+ 134.95n {vdd} 135.05n 0 144.95n 0 145.05n {vdd} 154.95n {vdd} 155.05n 0 164.95n 0 165.05n {vdd}
+ 224.95n {vdd} 225.05n 0 234.95n 0 235.05n {vdd} 244.95n {vdd} 245.05n 0
+ 304.95n 0 305.05n {vdd} 314.95n {vdd} 315.05n 0 324.95n 0 325.05n {vdd} 334.95n {vdd} 335.05n 0)
xdbuf d_ideal d 0 0 vpwr vpwr rhc_buf_1

xdut en clk gclk 0 0 vpwr vpwr rhc_detcg_1

* the probed flip-flop and 15 more clock pins as the domain's load
xff0 d gclk q 0 0 vpwr vpwr rhc_detff_1
cload q 0 21f
xff1 0 gclk q1 0 0 vpwr vpwr rhc_detff_1
xff2 0 gclk q2 0 0 vpwr vpwr rhc_detff_1
xff3 0 gclk q3 0 0 vpwr vpwr rhc_detff_1
xff4 0 gclk q4 0 0 vpwr vpwr rhc_detff_1
xff5 0 gclk q5 0 0 vpwr vpwr rhc_detff_1
xff6 0 gclk q6 0 0 vpwr vpwr rhc_detff_1
xff7 0 gclk q7 0 0 vpwr vpwr rhc_detff_1
xff8 0 gclk q8 0 0 vpwr vpwr rhc_detff_1
xff9 0 gclk q9 0 0 vpwr vpwr rhc_detff_1
xff10 0 gclk q10 0 0 vpwr vpwr rhc_detff_1
xff11 0 gclk q11 0 0 vpwr vpwr rhc_detff_1
xff12 0 gclk q12 0 0 vpwr vpwr rhc_detff_1
xff13 0 gclk q13 0 0 vpwr vpwr rhc_detff_1
xff14 0 gclk q14 0 0 vpwr vpwr rhc_detff_1
xff15 0 gclk q15 0 0 vpwr vpwr rhc_detff_1

* start state, a convention of simulation (the cells have no reset and no defined power-up level):
* the gate's latch that is opaque while CLK is low holds 0 (GCLK starts low), and so does each
* flip-flop's (Q starts low)
.ic v(xdut.store_hi)=0 v(xff0.store_hi)=0 v(xff1.store_hi)=0 v(xff2.store_hi)=0 v(xff3.store_hi)=0
+ v(xff4.store_hi)=0 v(xff5.store_hi)=0 v(xff6.store_hi)=0 v(xff7.store_hi)=0 v(xff8.store_hi)=0
+ v(xff9.store_hi)=0 v(xff10.store_hi)=0 v(xff11.store_hi)=0 v(xff12.store_hi)=0
+ v(xff13.store_hi)=0 v(xff14.store_hi)=0 v(xff15.store_hi)=0

.control
set wr_singlescale
set wr_vecnames
tran 50p 388n 0 50p
wrdata glitch.txt v(clk) v(en) v(gclk) v(d) v(q)
.endc
.end
