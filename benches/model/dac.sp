* gratia model dac: DAC and pedestal alone at the replica's input level
* ============================================================================
*  dac.sp    DAC block run for the channel model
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
*  DAC into INR held at its level
* ----------------------------------------------------------------------------
* The current through vinr is what the DAC drives into INR, less the
* pedestal.
vinr   inr   0     {replica_input}
vlow   d0    0     0
vhalf  half  0     0
vbank0 bank0 0     0
vbank1 bank1 0     0
xdac   vdd 0 inr idac 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 half bank0 bank1  dac
vd1    d1    0     0
vd2    d2    0     0
vd3    d3    0     0
vd4    d4    0     0
vd5    d5    0     0
vd6    d6    0     0
vd7    d7    0     0
vd8    d8    0     0
vd9    d9    0     0

.control
op
let zero_ua = i(vinr)*1e6
print zero_ua
set zero_level = $&zero_ua
alter vhalf dc = $&vdd_value
op
let half_ua = i(vinr)*1e6
print half_ua
alter vhalf dc = 0

* bank currents added to the threshold, one setting at a time
alter vbank0 dc = $&vdd_value
op
let bank_low_ua = i(vinr)*1e6 - $zero_level
print bank_low_ua
alter vbank0 dc = 0
alter vbank1 dc = $&vdd_value
op
let bank_high_ua = i(vinr)*1e6 - $zero_level
print bank_high_ua
alter vbank0 dc = $&vdd_value
op
let bank_both_ua = i(vinr)*1e6 - $zero_level
print bank_both_ua
alter vbank0 dc = 0
alter vbank1 dc = 0

alter vlow dc = $&vdd_value
alter vd1 dc = $&vdd_value
alter vd2 dc = $&vdd_value
alter vd3 dc = $&vdd_value
alter vd4 dc = $&vdd_value
alter vd5 dc = $&vdd_value
alter vd6 dc = $&vdd_value
alter vd7 dc = $&vdd_value
alter vd8 dc = $&vdd_value
alter vd9 dc = $&vdd_value
op
let full_ua = i(vinr)*1e6
print full_ua
.endc
.end
