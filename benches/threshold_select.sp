* gratia threshold_select: calibrated trip point at each threshold setting
* ============================================================================
*  threshold_select.sp    trip points at THR = 00, 01, 10 and 11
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
*  Clock, reset, enable and threshold setting
* ----------------------------------------------------------------------------
* Four wakes 2.25 us apart, one for each setting. In each, the first burst
* stops on the edge that releases PD and the second starts 625 ns later, so
* the search starts from settled bias, and the clock stops on the edge that
* raises ARMED. Between wakes EN is low for one edge, the least that clears
* the synchroniser, and THR changes then, since the logic takes it at the
* first edge of a wake.
vclk1  clk1  0     pulse(0 {vdd} 125n  0.5n 0.5n 24.5n 50n 3)
vclk2  clk2  clk1  pulse(0 {vdd} 850n  0.5n 0.5n 24.5n 50n 21)
vclk3  clk3  clk2  pulse(0 {vdd} 2325n 0.5n 0.5n 24.5n 50n 4)
vclk4  clk4  clk3  pulse(0 {vdd} 3100n 0.5n 0.5n 24.5n 50n 21)
vclk5  clk5  clk4  pulse(0 {vdd} 4575n 0.5n 0.5n 24.5n 50n 4)
vclk6  clk6  clk5  pulse(0 {vdd} 5350n 0.5n 0.5n 24.5n 50n 21)
vclk7  clk7  clk6  pulse(0 {vdd} 6825n 0.5n 0.5n 24.5n 50n 4)
vclk8  clks  clk7  pulse(0 {vdd} 7600n 0.5n 0.5n 24.5n 50n 21)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd}
+                      2310n {vdd} 2310.5n 0 2350n 0 2350.5n {vdd}
+                      4560n {vdd} 4560.5n 0 4600n 0 4600.5n {vdd}
+                      6810n {vdd} 6810.5n 0 6850n 0 6850.5n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vthr1  thr1s 0     pwl(0 0 4580n 0 4580.5n {vdd})
rthr1  thr1s thr1p 50
xbthr1 thr1p 0 0 vdd vdd thr1  sky130_fd_sc_hd__buf_2
vthr0  thr0s 0     pwl(0 0 2330n 0 2330.5n {vdd} 4580n {vdd} 4580.5n 0 6830n 0 6830.5n {vdd})
rthr0  thr0s thr0p 50
xbthr0 thr0p 0 0 vdd vdd thr0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector ramps
* ----------------------------------------------------------------------------
* each setting's threshold plus or minus 1.5 uA at 8 uA/us
iin    0     dets  pwl(0 0 1875n 0 1925n 3.5u 2300n 6.5u 2310n 0
+                      4125n 0 4175n 5u   4550n 8u   4560n 0
+                      6375n 0 6425n 6.5u 6800n 9.5u 6810n 0
+                      8625n 0 8675n 8u   9050n 11u  9060n 0)
vsense dets  det   0
cdet   det   0     1p
rdet   det   in    100

* ----------------------------------------------------------------------------
*  Channel and logic
* ----------------------------------------------------------------------------
xch    vdd 0 in inr ibias pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1 armed cmp stop
+      channel
xlog   vdd 0 clk en 0 cmp thr1 thr0 rst_n 0 pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1
+      armed c0 c1 c2 c3 c4 c5 cal_fail  cal_logic vdd={vdd}
cstop  stop  0     5f

.control
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol to 1 whenever XSPICE bridges are present, and its
* own default of 7 is restored as in the threshold bench
set xtrtol=7
save vdd clk pd cmp bank0 bank1 c0 c1 c2 c3 c4 c5 vsense#branch
tran 0.5n 9055n 0 2n
let vsupply = v(vdd)
let iin = i(vsense)
wrdata threshold_select.dat vsupply iin clk pd cmp bank0 bank1 c0 c1 c2 c3 c4 c5
let t_wake_00_ns = 100
let t_rise_00_ns = 1925
let t_top_00_ns = 2300
let t_wake_01_ns = 2350
let t_rise_01_ns = 4175
let t_top_01_ns = 4550
let t_wake_10_ns = 4600
let t_rise_10_ns = 6425
let t_top_10_ns = 6800
let t_wake_11_ns = 6850
let t_rise_11_ns = 8675
let t_top_11_ns = 9050
print t_wake_00_ns t_rise_00_ns t_top_00_ns t_wake_01_ns t_rise_01_ns t_top_01_ns
print t_wake_10_ns t_rise_10_ns t_top_10_ns t_wake_11_ns t_rise_11_ns t_top_11_ns
.endc
.end
