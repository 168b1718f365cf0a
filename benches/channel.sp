* gratia channel: wake, calibrate, dark window and one return
* ============================================================================
*  channel.sp    whole channel with the calibration logic in d_cosim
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
*  Clock, enable and skip, 50 ohm sources with 0.5 ns edges
* ----------------------------------------------------------------------------
vclk   clks  0     pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vskip  skips 0     0
rskip  skips skipp 50
xbskip skipp 0 0 vdd vdd skip  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector, one return of 10 uA, 3.8 ns FWHM, 1 ns rise at 2.4 us
* ----------------------------------------------------------------------------
iin    0     det   pwl(0 0 2400n 0 2401.25n 10u 2403.8n 10u 2405.05n 0)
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
save vdd en armed stop cal_fail c0 c1 c2 c3 c4 c5
tran 0.2n 2600n
let vsupply = v(vdd)
wrdata channel.dat vsupply en armed stop cal_fail c0 c1 c2 c3 c4 c5
let t_pulse_ns = 2400
let t_end_ns = 2600
print t_pulse_ns t_end_ns
.endc
.end
