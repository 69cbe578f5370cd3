* rhc_detff_1 workload: 1111010110010000 twice at 100 Mbit/s, CLK 50 MHz, Q into 21 fF

* the flip-flop has its own supply source, so its current can be read apart from the drivers
vsupply vpwr 0 {vdd}
vdut vpwr_dut 0 {vdd}

* 50 MHz clock, every edge capturing, 50 % crossings at 10 ns + 10 ns * k
vclk clk_ideal 0 PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
xclkbuf clk_ideal clk 0 0 vpwr vpwr rhc_buf_4

* 100 Mbit/s data, the 160 ns pattern repeated, bit k held from 5 ns + 10 ns * k to 15 ns + 10 ns * k
vdata d_ideal 0 PWL(0 0 0.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0
+ 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 160n 0) r=0 td=4.95n
xdbuf d_ideal d 0 0 vpwr vpwr rhc_buf_1

xdut d clk q 0 0 vpwr_dut vpwr_dut rhc_detff_1
cload q 0 21f

* start state, a convention of simulation (the cell has no reset and no defined power-up level),
* with the latch that is opaque while CLK is low holding 0 (Q starts low)
.ic v(xdut.store_hi)=0

.control
set wr_singlescale
set wr_vecnames
tran 10p 332n 0 10p
wrdata workload.txt v(clk) v(d) v(q) i(vdut)
.endc
.end
