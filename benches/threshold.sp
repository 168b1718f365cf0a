* gratia threshold: calibrated rising and falling trip points, and the nominal one
* ============================================================================
*  threshold.sp    trip points from settled bias and with CAL_SKIP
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
*  Clock in three bursts, reset, enable and skip
* ----------------------------------------------------------------------------
* The first burst stops on the edge that releases PD, and the second starts
* 625 ns later, so the search starts from settled bias. The clock stops again
* once ARMED is up, which saves most of the time steps. The third burst
* brings the logic through sleep and a CAL_SKIP wake. EN is low for one edge
* only, the least that clears the synchroniser.
vclk1  clka  0     pulse(0 {vdd} 125n 0.5n 0.5n 24.5n 50n 3)
vclk2  clkb  clka  pulse(0 {vdd} 850n 0.5n 0.5n 24.5n 50n 21)
vclk3  clks  clkb  pulse(0 {vdd} 2787.5n 0.5n 0.5n 24.5n 50n 13)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd} 2772.5n {vdd} 2773n 0 2812.5n 0 2813n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vskip  skips 0     pwl(0 0 2762.5n 0 2763n {vdd})
rskip  skips skipp 50
xbskip skipp 0 0 vdd vdd skip  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector ramps
* ----------------------------------------------------------------------------
* calibrated: 3.5 up to 6.5 uA at 8 uA/us, a step down to 4.5 uA, which lies
* above every falling trip that can meet the hysteresis row, and down to 1 uA
* at 8 uA/us; nominal code: -10 to 20 uA over 0.6 us
iin    0     dets  pwl(0 0 1875n 0 1925n 3.5u 2300n 6.5u 2325n 4.5u 2762.5n 1u 2767.5n 0
+                      3387.5n 0 3437.5n -10u 4037.5n 20u 4067.5n 0)
vsense dets  det   0
cdet   det   0     1p
rdet   det   in    100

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
* ngspice lowers trtol to 1 whenever XSPICE bridges are present, which
* costs half as many Newton iterations again. Its default of 7 is restored
* (design note 6.7).
set xtrtol=7
save vdd clk pd cmp c0 c1 c2 c3 c4 c5 vsense#branch
tran 0.5n 4072.5n 0 2n
let vsupply = v(vdd)
let iin = i(vsense)
wrdata threshold.dat vsupply iin clk pd cmp c0 c1 c2 c3 c4 c5
let t_rise_ns = 1925
let t_top_ns = 2300
let t_fall_ns = 2325
let t_fall_end_ns = 2762.5
let t_ramp2_ns = 3437.5
let t_ramp2_end_ns = 4037.5
print t_rise_ns t_top_ns t_fall_ns t_fall_end_ns t_ramp2_ns t_ramp2_end_ns
.endc
.end
