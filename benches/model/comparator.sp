* gratia model comparator: comparator alone at the core's output level
* ============================================================================
*  comparator.sp    comparator block run for the channel model
* ============================================================================
.include signoff.inc
.include level.inc
.csparam vdd_value = {vdd}

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u
xbias  vdd 0 ibias 0 nsink pinv vload vclamp ntail icmp idac  bias

* ----------------------------------------------------------------------------
*  Differential input about the core's common mode
* ----------------------------------------------------------------------------
vcm    cm    0     {common_mode}
vsp    vp    cm    dc 0 ac 0.5
vsn    cm    vn    dc 0 ac 0.5
vhyst  hyst  0     0
xcmp   vdd 0 vp vn icmp 0 hyst cmp  comparator

* ----------------------------------------------------------------------------
*  Armed copy for the trip points, slow ramps up and down
* ----------------------------------------------------------------------------
* 60 mV a microsecond lags the armed first stage by under 20 uV
xbias2 vdd 0 ibias2 0 nsink2 pinv2 vload2 vclamp2 ntail2 icmp2 idac2  bias
ibias2 vbs   ibias2 10u
vrp    rp    cm    pwl(0 -30m 100n -30m 1100n 30m 1200n 30m 2200n -30m)
vrn    rn    cm    0
xcmp2  vdd 0 rp rn icmp2 0 vdd cmp2  comparator

.control
set wr_singlescale
set wr_vecnames

* search, band limit in
op
ac dec 40 1meg 10g
let h_re = real(v(xcmp.load_p) - v(xcmp.load_n))
let h_im = imag(v(xcmp.load_p) - v(xcmp.load_n))
wrdata search.dat h_re h_im

* Search trip point, bisected on operating points: with hysteresis off the
* comparator has one state, and a dc sweep of it costs minutes. CMP is low
* below the trip.
set below = -0.02
set above = 0.02
repeat 18
  let middle = ($below + $above)/2
  set middle = "$&middle"
  alter vsp dc = $middle
  op
  if v(cmp) > vdd_value/2
    set above = $middle
  else
    set below = $middle
  end
  destroy all
end
let search_below_v = $below
let search_above_v = $above
print search_below_v search_above_v

* Armed, band limit released, 30 mV under the trip and so under the
* falling trip point too. Inside the hysteresis the operating point can land
* on either state, and the high one shifts the pair by the hysteresis.
let armed_v = (search_below_v + search_above_v)/2 - 30e-3
alter vsp dc = $&armed_v
alter vhyst dc = $&vdd_value
op
ac dec 40 1meg 10g
let y_re = real(-i(vsp))
let y_im = imag(-i(vsp))
let h_re = real(v(xcmp.load_p) - v(xcmp.load_n))
let h_im = imag(v(xcmp.load_p) - v(xcmp.load_n))
wrdata armed.dat y_re y_im h_re h_im

* input-referred noise at the first-stage loads, band limit in
alter vhyst dc = 0
op
noise v(xcmp.load_p, xcmp.load_n) vsp dec 40 1meg 3.2g
setplot previous
let density = inoise_spectrum
wrdata comparator_noise.dat density

* armed trip points
tran 1n 2200n
let vd = v(rp) - v(rn)
let out = v(cmp2)
wrdata ramp.dat vd out
.endc
.end
