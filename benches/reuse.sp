* gratia reuse: search, sleep and a wake that reuses the stored trip code
* ============================================================================
*  reuse.sp    stored-code wake of the whole channel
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
*  Clock in two bursts, reset, enable and REUSE
* ----------------------------------------------------------------------------
* REUSE is high throughout, so the first wake finds no stored code and
* searches. The first burst ends once PD is back up, the clock is stopped
* through the sleep, and the second burst stops on the edge that raises
* ARMED after the wake that reuses the code.
vclk1  clka  0     pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n 31)
vclk2  clks  clka  pulse(0 {vdd} 2425n 0.5n 0.5n 24.5n 50n 12)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd} 1400n {vdd} 1400.5n 0 2400n 0 2400.5n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vreuse reuses 0    {vdd}
rreuse reuses reusep 50
xbreuse reusep 0 0 vdd vdd reuse sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector, dark for 1 us after arming, then one 10 uA return
* ----------------------------------------------------------------------------
.param t_pulse=4000n
iin    0     det   pwl(0 0 {t_pulse} 0 {t_pulse+1.25n} 10u {t_pulse+3.8n} 10u {t_pulse+5.05n} 0)
cdet   det   0     1p
rdet   det   in    100

* ----------------------------------------------------------------------------
*  Channel and logic
* ----------------------------------------------------------------------------
xch    vdd 0 in inr ibias pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1 armed cmp stop
+      channel
xlog   vdd 0 clk en 0 cmp 0 0 rst_n reuse pd hyst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bank0 bank1
+      armed c0 c1 c2 c3 c4 c5 cal_fail  cal_logic vdd={vdd}
cstop  stop  0     5f

.control
set wr_singlescale
set wr_vecnames
save vdd clk en pd cmp armed stop cal_fail c0 c1 c2 c3 c4 c5
tran 0.5n 4201n 0 1n
let vsupply = v(vdd)
wrdata reuse.dat vsupply clk en pd cmp armed stop cal_fail c0 c1 c2 c3 c4 c5
let t_sleep_ns = 1400
let t_pulse_ns = 4000
let t_end_ns = 4200
print t_sleep_ns t_pulse_ns t_end_ns
.endc
.end
