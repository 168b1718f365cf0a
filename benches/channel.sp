* gratia channel: wake, calibrate, dark window and one return
* ============================================================================
*  channel.sp    whole channel with the calibration logic in d_cosim
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.include cal_ctrl.inc
.param vdd=1.8

* ----------------------------------------------------------------------------
*  Cold wake and search, 1 us armed and dark, return at 2.4 us
* ----------------------------------------------------------------------------
.param skip=0
.param inr_current=0
.param t_pulse=2400n
.include channel_run.inc
.end
