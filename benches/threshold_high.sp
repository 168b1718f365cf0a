* gratia threshold_high: calibrated trip point at the highest threshold setting
* ============================================================================
*  threshold_high.sp    trip point at THR = 11 from settled bias
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.include cal_ctrl.inc
.param vdd=1.8
.option klu

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u

* ----------------------------------------------------------------------------
*  Clock in two bursts, reset, enable and threshold setting
* ----------------------------------------------------------------------------
* The first burst stops on the edge that releases PD, and the second starts
* 625 ns later, so the search starts from settled bias. The clock stops for
* good on the edge that raises ARMED.
vclk1  clka  0     pulse(0 {vdd} 125n 0.5n 0.5n 24.5n 50n 3)
vclk2  clks  clka  pulse(0 {vdd} 850n 0.5n 0.5n 24.5n 50n 21)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vthr   thrs  0     {vdd}
rthr   thrs  thrp  50
xbthr  thrp  0 0 vdd vdd thr   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector ramp
* ----------------------------------------------------------------------------
* 8 up to 11 uA at 8 uA/us, 9.5 uA plus or minus 1.5 uA
iin    0     dets  pwl(0 0 1875n 0 1925n 8u 2300n 11u)
vsense dets  det   0
cdet   det   0     1p
rdet   det   in    100

* ----------------------------------------------------------------------------
*  Channel and logic
* ----------------------------------------------------------------------------
xch    vdd 0 in inr ibias pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1 armed cmp stop
+      channel
xlog   vdd 0 clk en 0 cmp thr thr rst_n 0 pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1
+      armed c0 c1 c2 c3 c4 c5 cal_fail  cal_logic vdd={vdd}
cstop  stop  0     5f

.control
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol to 1 whenever XSPICE bridges are present, and its
* own default of 7 is restored as in the threshold bench
set xtrtol=7
save vdd clk pd cmp armed bank0 bank1 c0 c1 c2 c3 c4 c5 vsense#branch
tran 0.5n 2305n 0 2n
let vsupply = v(vdd)
let iin = i(vsense)
wrdata threshold_high.dat vsupply iin clk pd cmp armed bank0 bank1 c0 c1 c2 c3 c4 c5
let t_rise_ns = 1925
let t_top_ns = 2300
print t_rise_ns t_top_ns
.endc
.end
