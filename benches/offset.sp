* gratia offset: dark trip code of the channel from DC operating points
* ============================================================================
*  offset.sp    dark trip point as a fractional code
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.param vdd=1.8
.csparam vsupply={vdd}

* Every DC solution of this circuit ends in gmin stepping, so the direct
* attempt is skipped to save its iterations.
.option noopiter

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u

* ----------------------------------------------------------------------------
*  Dark detector and bench current into INR
* ----------------------------------------------------------------------------
iin    0     det   0
cdet   det   0     1p
rdet   det   in    100
iinr   0     inr   dc 0

* ----------------------------------------------------------------------------
*  Search state at code 24, and code 32 with the fourth segment up
* ----------------------------------------------------------------------------
vlo    lo    0     0
vhi    hi    0     {vdd}
vseg   seg   0     0
xch    vdd 0 in inr ibias lo lo lo lo lo hi hi hi seg lo lo lo lo cmp stop channel

* A dc sweep costs a gmin-stepped solution at every point, so the INR
* current at which CMP crosses VDD/2 is bisected instead, one operating
* point a step, down to 62.5 nA. CMP is high below the trip and low above.
.control
save cmp

* code 24
set start = -16e-6
set end = 16e-6
set below = $start
set above = $end
repeat 9
  let middle = ($below + $above)/2
  set middle = "$&middle"
  alter iinr dc = $middle
  op
  if v(cmp) > vsupply/2
    set below = $middle
  else
    set above = $middle
  end
  destroy all
end
let low_start_ua = $start*1e6
let low_end_ua = $end*1e6
let low_below_ua = $below*1e6
let low_above_ua = $above*1e6
print low_start_ua low_end_ua low_below_ua low_above_ua

* code 32, 3.8 uA to 4.2 uA lower over the samples
alter vseg dc = $&vsupply
let start = ($below + $above)/2 - 5e-6
let end = ($below + $above)/2 - 3e-6
set start = "$&start"
set end = "$&end"
set below = $start
set above = $end
repeat 5
  let middle = ($below + $above)/2
  set middle = "$&middle"
  alter iinr dc = $middle
  op
  if v(cmp) > vsupply/2
    set below = $middle
  else
    set above = $middle
  end
  destroy all
end
let high_start_ua = $start*1e6
let high_end_ua = $end*1e6
let high_below_ua = $below*1e6
let high_above_ua = $above*1e6
print high_start_ua high_end_ua high_below_ua high_above_ua

let code_low = 24
let code_high = 32
print code_low code_high
.endc
.end
