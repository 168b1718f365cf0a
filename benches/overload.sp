* gratia overload: recovery from 2 mA, and a 2 mA return in power-down
* ============================================================================
*  overload.sp    input overload armed and asleep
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
*  Clock in two bursts, reset, enable, CAL_SKIP for a short wake
* ----------------------------------------------------------------------------
vclk1  clka  0     pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n 16)
vclk2  clks  clka  pulse(0 {vdd} 1475n 0.5n 0.5n 24.5n 50n 6)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd} 1450n {vdd} 1450.5n 0)
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vskip  skips 0     {vdd}
rskip  skips skipp 50
xbskip skipp 0 0 vdd vdd skip  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector, 2 mA for 20 ns armed at 900 ns and asleep at 1800 ns
* ----------------------------------------------------------------------------
iin    0     det   pwl(0 0 900n 0 901n 2m 920n 2m 921n 0 1800n 0 1801n 2m 1820n 2m 1821n 0)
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
save vdd in cmp stop
tran 0.5n 2000n 0 1n
let vsupply = v(vdd)
wrdata overload.dat vsupply in cmp stop
let t_overload_ns = 900
let t_overload_end_ns = 921
let t_quiet_end_ns = 1400
let t_sleep_pulse_ns = 1800
let t_end_ns = 2000
print t_overload_ns t_overload_end_ns t_quiet_end_ns t_sleep_pulse_ns t_end_ns
.endc
.end
