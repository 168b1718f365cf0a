* gratia power: supply current armed and dark, then powered down
* ============================================================================
*  power.sp    active and power-down supply of the channel
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.include cal_ctrl.inc
.param vdd=1.8

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
* IBIAS has a source of its own, so i(vdd) is the channel's supply alone.
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u

* ----------------------------------------------------------------------------
*  Clock in two bursts, reset, enable, CAL_SKIP for a short wake
* ----------------------------------------------------------------------------
vclk1  clka  0     pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n 16)
vclk2  clks  clka  pulse(0 {vdd} 1175n 0.5n 0.5n 24.5n 50n 6)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd} 1150n {vdd} 1150.5n 0)
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vskip  skips 0     {vdd}
rskip  skips skipp 50
xbskip skipp 0 0 vdd vdd skip  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Dark detector
* ----------------------------------------------------------------------------
iin    0     det   0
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
save vdd ibias vdd#branch
tran 0.5n 2600n 0 2n
let vsupply = v(vdd)
let isupply = -i(vdd)
let vibias = v(ibias)
wrdata power.dat vsupply isupply vibias
let t_active_ns = 900
let t_active_end_ns = 1100
let t_sleep_ns = 2200
let t_sleep_end_ns = 2600
print t_active_ns t_active_end_ns t_sleep_ns t_sleep_end_ns
.endc
.end
