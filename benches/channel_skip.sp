* gratia channel_skip: wake with CAL_SKIP and the nominal code
* ============================================================================
*  channel_skip.sp    arming without a search
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.include cal_ctrl.inc
.param vdd=1.8

* ----------------------------------------------------------------------------
*  CAL_SKIP high, 1 us armed and dark, return at 1.7 us
* ----------------------------------------------------------------------------
.param skip=1
.param inr_current=0
.param t_pulse=1700n
.include channel_run.inc
.end
