* gratia channel_fail: calibration out of range
* ============================================================================
*  channel_fail.sp    dark trip code pushed past the top of the range
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.include cal_ctrl.inc
.param vdd=1.8

* ----------------------------------------------------------------------------
*  20 uA (40 LSB) drawn out of INR, return at 1.4 us
* ----------------------------------------------------------------------------
.param skip=0
.param inr_current=20u
.param t_pulse=1400n
.include channel_run.inc
.end
