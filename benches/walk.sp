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

* pulse threshold, 5 uA to 7 uA in 0.25 uA steps
ithr0   0  reta  pulse(0 5u 1500n {edge} {edge} {flat} 1u 1)
ithr1   0  reta  pulse(0 5.25u 1600n {edge} {edge} {flat} 1u 1)
ithr2   0  reta  pulse(0 5.5u 1700n {edge} {edge} {flat} 1u 1)
ithr3   0  reta  pulse(0 5.75u 1800n {edge} {edge} {flat} 1u 1)
ithr4   0  reta  pulse(0 6u 1900n {edge} {edge} {flat} 1u 1)
ithr5   0  reta  pulse(0 6.25u 2000n {edge} {edge} {flat} 1u 1)
ithr6   0  reta  pulse(0 6.5u 2100n {edge} {edge} {flat} 1u 1)
ithr7   0  reta  pulse(0 6.75u 2200n {edge} {edge} {flat} 1u 1)
ithr8   0  reta  pulse(0 7u 2300n {edge} {edge} {flat} 1u 1)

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

* walk, 6.85 uA to 2 mA in 16 steps of 200^(1/14), wider gaps above 100 uA;
* in peak order the returns fall to set B and set A in turn, so set A holds
* both ends of the correction range, 10 uA and 206.48 uA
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
*  Time step
* ----------------------------------------------------------------------------
* The time points within a walk return set its delay and width. Each grid
* pulse, on a node that no block sees, puts a breakpoint every walk_step from
* 0.5 ns before its return to 12.7 ns after it, and the maximum step is
* 10 walk_step elsewhere (design note 6.6).
.param walk_step=100p
.csparam tmax = {10 * walk_step}
.csparam grid_step = {walk_step}
.param grid_periods = {ceil(13.2n / (4 * walk_step) - 1e-6)}

vgrid0  grid0  0  pulse(0 1 3449.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid1  grid1  0  pulse(0 1 3599.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid2  grid2  0  pulse(0 1 3749.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid3  grid3  0  pulse(0 1 3899.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid4  grid4  0  pulse(0 1 4049.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid5  grid5  0  pulse(0 1 4199.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid6  grid6  0  pulse(0 1 4349.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid7  grid7  0  pulse(0 1 4499.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid8  grid8  0  pulse(0 1 4649.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid9  grid9  0  pulse(0 1 4949.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid10 grid10 0  pulse(0 1 5249.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid11 grid11 0  pulse(0 1 5549.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid12 grid12 0  pulse(0 1 5849.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid13 grid13 0  pulse(0 1 6149.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid14 grid14 0  pulse(0 1 6449.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
vgrid15 grid15 0  pulse(0 1 6749.5n {walk_step} {walk_step} {walk_step} {4 * walk_step} {grid_periods})
rgrid0  grid0  0  1k
rgrid1  grid1  0  1k
rgrid2  grid2  0  1k
rgrid3  grid3  0  1k
rgrid4  grid4  0  1k
rgrid5  grid5  0  1k
rgrid6  grid6  0  1k
rgrid7  grid7  0  1k
rgrid8  grid8  0  1k
rgrid9  grid9  0  1k
rgrid10 grid10 0  1k
rgrid11 grid11 0  1k
rgrid12 grid12 0  1k
rgrid13 grid13 0  1k
rgrid14 grid14 0  1k
rgrid15 grid15 0  1k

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
tran 0.5n 7050n 0 $&tmax
let vsupply = v(vdd)
let ifirst = i(vsensea)
let isecond = i(vsenseb)
let vdiff = v(xch.vp) - v(xch.vn)
wrdata walk.dat vsupply ifirst isecond armed cal_fail cmp stop in vdiff
let t_threshold_ns = 1500
let t_pair_ns = 2400
let t_walk_ns = 3450
let t_end_ns = 7050
let t_fine_ns = 12.7
let walk_step_ps = grid_step * 1e12
print t_threshold_ns t_pair_ns t_walk_ns t_end_ns t_fine_ns walk_step_ps
.endc
.end
