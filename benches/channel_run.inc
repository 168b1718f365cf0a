* ============================================================================
*  channel_run.inc    wake, dark window and one return
* ============================================================================
* The deck sets skip (CAL_SKIP level, 0 or 1), inr_current (drawn out of
* INR) and t_pulse (the return).
.csparam t_pulse_ns = {t_pulse*1e9}
.csparam t_end_ns   = {t_pulse*1e9 + 200}
.csparam t_stop     = {t_pulse + 201n}

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u

* ----------------------------------------------------------------------------
*  Clock, reset, enable and skip, 50 ohm sources with 0.5 ns edges
* ----------------------------------------------------------------------------
vclk   clks  0     pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk   clks  clkp  50
xbclk  clkp  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 0 100n 0 100.5n {vdd})
ren    ens   enp   50
xben   enp   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vrst   rsts  0     pwl(0 0 50n 0 50.5n {vdd})
rrst   rsts  rstp  50
xbrst  rstp  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vskip  skips 0     {skip*vdd}
rskip  skips skipp 50
xbskip skipp 0 0 vdd vdd skip  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
*  Detector, one return of 10 uA, 3.8 ns FWHM, 1 ns rise
* ----------------------------------------------------------------------------
iin    0     det   pwl(0 0 {t_pulse} 0 {t_pulse+1.25n} 10u {t_pulse+3.8n} 10u {t_pulse+5.05n} 0)
cdet   det   0     1p
rdet   det   in    100
iinr   inr   0     {inr_current}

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
save vdd clk en pd cmp armed stop cal_fail c0 c1 c2 c3 c4 c5
tran 0.5n $&t_stop 0 1n
let vsupply = v(vdd)
wrdata channel.dat vsupply clk en pd cmp armed stop cal_fail c0 c1 c2 c3 c4 c5
print t_pulse_ns t_end_ns
.endc
