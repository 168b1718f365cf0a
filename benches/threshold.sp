* gratia threshold: calibrated and nominal trip points
* ============================================================================
*  threshold.sp    trip point after calibration and with CAL_SKIP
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
*  Clock in two bursts, enable and skip
* ----------------------------------------------------------------------------
* The clock stops once ARMED is up, which saves most of the time steps. The
* second burst brings the logic through sleep and a CAL_SKIP wake.
vclk1  clka  0     pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n 30)
vclk2  clks  clka  pulse(0 {vdd} 2725n 0.5n 0.5n 24.5n 50n 20)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd} 2700n {vdd} 2700.5n 0 2900n 0 2900.5n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vskip  skips 0     pwl(0 0 2650n 0 2650.5n {vdd})
rskip  skips skipp 50
xbskip skipp 0 0 vdd vdd skip  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector ramps
* ----------------------------------------------------------------------------
* calibrated: 3 to 7 uA over 1 us; nominal code: -10 to 20 uA over 0.6 us
iin    0     dets  pwl(0 0 1500n 0 1550n 3u 2550n 7u 2600n 0 3700n 0 3750n -10u 4350n 20u 4380n 0)
vsense dets  det   0
cdet   det   0     1p
rdet   det   in    100

* ----------------------------------------------------------------------------
*  Channel and logic
* ----------------------------------------------------------------------------
xch    vdd 0 in ibias pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 armed cmp stop  channel
xlog   vdd 0 clk en skip cmp pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 armed
+      c0 c1 c2 c3 c4 c5 cal_fail  cal_logic vdd={vdd}
cstop  stop  0     5f

.control
set wr_singlescale
set wr_vecnames
save vdd cmp c0 c1 c2 c3 c4 c5 vsense#branch
tran 0.5n 4400n
let vsupply = v(vdd)
let iin = i(vsense)
wrdata threshold.dat vsupply iin cmp c0 c1 c2 c3 c4 c5
let t_ramp1_ns = 1500
let t_ramp1_end_ns = 2550
let t_ramp2_ns = 3750
let t_ramp2_end_ns = 4350
print t_ramp1_ns t_ramp1_end_ns t_ramp2_ns t_ramp2_end_ns
.endc
.end
