* gratia walk: pulse threshold, walk, STOP width and double-pulse resolution
* ============================================================================
*  walk.sp    returns of 5 uA to 2 mA into the armed channel
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.include cal_ctrl.inc
.param vdd=1.8

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u

* ----------------------------------------------------------------------------
*  Clock, reset, enable and skip
* ----------------------------------------------------------------------------
* 28 clock cycles bring the search through to ARMED (edge 26), and the clock
* then stops, so the returns cost only their own time steps.
vclk   clks  0     pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n 28)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vskip  skips 0     0
rskip  skips skipp 50
xbskip skipp 0 0 vdd vdd skip  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector
* ----------------------------------------------------------------------------
* Every return is 3.8 ns FWHM with 1 ns rise (10 to 90 %). The second return
* of each pair has its own source and sense, because it overlaps the first
* at the short spacings.
.param edge=1.25n flat=2.55n
vsensea reta  det   0
vsenseb retb  det   0
cdet    det   0     1p
rdet    det   in    100

* pulse threshold, 5 uA to 9 uA in 0.5 uA steps
ithr0   0  reta  pulse(0 5u 1500n {edge} {edge} {flat} 1u 1)
ithr1   0  reta  pulse(0 5.5u 1600n {edge} {edge} {flat} 1u 1)
ithr2   0  reta  pulse(0 6u 1700n {edge} {edge} {flat} 1u 1)
ithr3   0  reta  pulse(0 6.5u 1800n {edge} {edge} {flat} 1u 1)
ithr4   0  reta  pulse(0 7u 1900n {edge} {edge} {flat} 1u 1)
ithr5   0  reta  pulse(0 7.5u 2000n {edge} {edge} {flat} 1u 1)
ithr6   0  reta  pulse(0 8u 2100n {edge} {edge} {flat} 1u 1)
ithr7   0  reta  pulse(0 8.5u 2200n {edge} {edge} {flat} 1u 1)
ithr8   0  reta  pulse(0 9u 2300n {edge} {edge} {flat} 1u 1)

* double pulse, two 10 uA returns 4 ns to 12 ns apart
ipair0a 0  reta  pulse(0 10u 2400n {edge} {edge} {flat} 1u 1)
ipair0b 0  retb  pulse(0 10u 2404n {edge} {edge} {flat} 1u 1)
ipair1a 0  reta  pulse(0 10u 2550n {edge} {edge} {flat} 1u 1)
ipair1b 0  retb  pulse(0 10u 2555n {edge} {edge} {flat} 1u 1)
ipair2a 0  reta  pulse(0 10u 2700n {edge} {edge} {flat} 1u 1)
ipair2b 0  retb  pulse(0 10u 2706n {edge} {edge} {flat} 1u 1)
ipair3a 0  reta  pulse(0 10u 2850n {edge} {edge} {flat} 1u 1)
ipair3b 0  retb  pulse(0 10u 2857n {edge} {edge} {flat} 1u 1)
ipair4a 0  reta  pulse(0 10u 3000n {edge} {edge} {flat} 1u 1)
ipair4b 0  retb  pulse(0 10u 3008n {edge} {edge} {flat} 1u 1)
ipair5a 0  reta  pulse(0 10u 3150n {edge} {edge} {flat} 1u 1)
ipair5b 0  retb  pulse(0 10u 3160n {edge} {edge} {flat} 1u 1)
ipair6a 0  reta  pulse(0 10u 3300n {edge} {edge} {flat} 1u 1)
ipair6b 0  retb  pulse(0 10u 3312n {edge} {edge} {flat} 1u 1)

* walk, 6.85 uA to 2 mA in 16 steps of 200^(1/14), wider gaps above 100 uA
iwalk0  0  reta  pulse(0 6.85u 3450n {edge} {edge} {flat} 1u 1)
iwalk1  0  reta  pulse(0 10u 3600n {edge} {edge} {flat} 1u 1)
iwalk2  0  reta  pulse(0 14.6u 3750n {edge} {edge} {flat} 1u 1)
iwalk3  0  reta  pulse(0 21.32u 3900n {edge} {edge} {flat} 1u 1)
iwalk4  0  reta  pulse(0 31.12u 4050n {edge} {edge} {flat} 1u 1)
iwalk5  0  reta  pulse(0 45.44u 4200n {edge} {edge} {flat} 1u 1)
iwalk6  0  reta  pulse(0 66.34u 4350n {edge} {edge} {flat} 1u 1)
iwalk7  0  reta  pulse(0 96.86u 4500n {edge} {edge} {flat} 1u 1)
iwalk8  0  reta  pulse(0 141.42u 4650n {edge} {edge} {flat} 1u 1)
iwalk9  0  reta  pulse(0 206.48u 4950n {edge} {edge} {flat} 1u 1)
iwalk10 0  reta  pulse(0 301.46u 5250n {edge} {edge} {flat} 1u 1)
iwalk11 0  reta  pulse(0 440.14u 5550n {edge} {edge} {flat} 1u 1)
iwalk12 0  reta  pulse(0 642.62u 5850n {edge} {edge} {flat} 1u 1)
iwalk13 0  reta  pulse(0 938.23u 6150n {edge} {edge} {flat} 1u 1)
iwalk14 0  reta  pulse(0 1369.84u 6450n {edge} {edge} {flat} 1u 1)
iwalk15 0  reta  pulse(0 2000u 6750n {edge} {edge} {flat} 1u 1)

* ----------------------------------------------------------------------------
*  Channel and logic
* ----------------------------------------------------------------------------
xch    vdd 0 in inr ibias pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1 armed cmp stop
+      channel
xlog   vdd 0 clk en skip cmp 0 0 rst_n 0 pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1
+      armed c0 c1 c2 c3 c4 c5 cal_fail  cal_logic vdd={vdd}
cstop  stop  0     5f

.control
set wr_singlescale
set wr_vecnames
save vdd armed cal_fail cmp stop in xch.vp xch.vn vsensea#branch vsenseb#branch
tran 0.5n 7050n 0 1n
let vsupply = v(vdd)
let ifirst = i(vsensea)
let isecond = i(vsenseb)
let vdiff = v(xch.vp) - v(xch.vn)
wrdata walk.dat vsupply ifirst isecond armed cal_fail cmp stop in vdiff
let t_threshold_ns = 1500
let t_pair_ns = 2400
let t_walk_ns = 3450
let t_end_ns = 7050
print t_threshold_ns t_pair_ns t_walk_ns t_end_ns
.endc
.end
