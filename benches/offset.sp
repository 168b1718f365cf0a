* gratia offset: dark trip code of the channel from DC operating points
* ============================================================================
*  offset.sp    dark trip point as a fractional code
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.param vdd=1.8
.csparam vsupply={vdd}

* Every DC solution of this circuit ends in gmin stepping, so the direct
* attempt is skipped to save its iterations. KLU solves each point about a
* quarter faster than the default sparse solver.
.option noopiter klu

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
xch    vdd 0 in inr ibias lo lo lo lo lo hi hi hi seg lo lo lo lo lo lo cmp stop channel

* A dc sweep costs a gmin-stepped solution at every point, so each trip is
* found from single operating points. CMP is high below the trip and low
* above, and each trip is the middle of a bracket that CMP has confirmed on
* both sides. The points are placed by Newton steps on the deepest comparator
* net that still follows the bench current: the first-stage load difference,
* then stage2, then stage2_b.
.control
save cmp xch.xcmp.load_p xch.xcmp.load_n xch.xcmp.stage2 xch.xcmp.stage2_b xch.icmp

* search settings
let limit  = 16e-6
let start  = 2e-6
let step   = 4e-6
let width  = 20e-9
let most   = 14

* Nets by index: load_p - load_n, stage2 and stage2_b. A target is the net's
* value at the trip and its tolerance the spread over the five corners with
* mismatch. That of stage2 follows VDD and the NMOS threshold at ICMP, fitted
* to samples 1 to 3 of each corner. The span is where a net still follows
* the bench current, and the slope is typical, in V per A. At code 32 each
* target and slope is the one that the code 24 bracket ended on.
let target    = vector(3) * 0
let span      = vector(3)
let slope     = vector(3)
let tolerance = vector(3)
let target[2]    = 0.49 * vsupply
let span[0]      = 1
let span[1]      = 0.3 * vsupply
let span[2]      = 0.38 * vsupply
let slope[0]     = 12e3
let slope[1]     = -0.37e6
let slope[2]     = 4.5e6
let tolerance[0] = 25e-3
let tolerance[1] = 20e-3
let tolerance[2] = 0.05 * vsupply
let spread_first = 0.3

* search state
let now         = vector(3)
let last_x      = vector(3)
let last_value  = vector(3)
let has_last    = vector(3) * 0
let x           = start
let below       = -limit
let above       = limit
let has_below   = 0
let has_above   = 0
let phase       = 0
let points      = 0
let unsolved    = 0
let low_below   = -limit
let low_above   = limit
let low_points  = 0
let high_below  = -limit
let high_above  = limit
let high_points = 0

* phase 0 searches at code 24 and phase 1 at code 32
while phase < 2

  * operating point
  alter iinr dc = x
  let cmp_now = -1e3
  op
  let cmp_now = v(cmp)
  let now[0] = v(xch.xcmp.load_p) - v(xch.xcmp.load_n)
  let now[1] = v(xch.xcmp.stage2)
  let now[2] = v(xch.xcmp.stage2_b)
  if phase = 0
    let target[1] = 0.3072 * vsupply - 1.0647 * v(xch.icmp) + 1.0581
  end
  destroy all
  let points = points + 1

  * A point that did not solve leaves the old values in place, so the
  * search stops there and the count fails the run.
  if cmp_now < -1
    let unsolved = unsolved + 1
    break
  end

  * bracket
  if cmp_now > vsupply/2
    let below = x
    let has_below = 1
  else
    let above = x
    let has_above = 1
  end
  if phase = 0
    let low_below = below
    let low_above = above
    let low_points = points
  else
    let high_below = below
    let high_above = above
    let high_points = points
  end
  let closed = has_below & has_above & (above - below <= width)

  * deepest net within its span
  let level = 0
  let index = 1
  while index < 3
    if abs(now[index] - target[index]) < span[index]
      let level = index
    end
    let index = index + 1
  end

  * Each net's value and slope at the code 24 trip, from the secant through
  * its last two points, become its exact target at code 32, where the only
  * change is the current of the D6 units.
  if (phase = 0) & closed
    let index = 0
    while index < 3
      if has_last[index] & abs(x - last_x[index]) > 1e-12
        let secant = (now[index] - last_value[index]) / (x - last_x[index])
        if secant * slope[index] > 0
          let slope[index] = secant
        end
      end
      let index = index + 1
    end
    let middle = (below + above) / 2
    let index = 0
    while index < 3
      let target[index] = now[index] + slope[index] * (middle - x)
      let tolerance[index] = 1e-9 * abs(slope[index])
      let index = index + 1
    end
    let spread_first = 0.05
    let has_last = vector(3) * 0
    alter vseg dc = vsupply
    let phase = 1
    let points = 0
    let below = -limit
    let above = limit
    let has_below = 0
    let has_above = 0
    let x = middle - step
    continue
  end
  if (phase = 1) & closed
    break
  end
  if points >= most
    break
  end

  * Newton step on the slope through the last point in the same span. Its
  * error adds the target's tolerance and a share of the step: 30 % on a
  * typical slope, 5 % on a secant or on a slope from code 24.
  let gain = slope[level]
  let spread = spread_first
  if has_last[level] & abs(x - last_x[level]) > 1e-12
    let secant = (now[level] - last_value[level]) / (x - last_x[level])
    if secant * slope[level] > 0
      let gain = secant
      let spread = 0.05
    end
  end
  let guess = x + (target[level] - now[level]) / gain
  let error = tolerance[level] / abs(gain) + spread * abs(guess - x)

  let index = 0
  while index < 3
    if abs(now[index] - target[index]) < span[index]
      let last_x[index] = x
      let last_value[index] = now[index]
      let has_last[index] = 1
    end
    let index = index + 1
  end

  * The trip lies within the error of the guess and within the bracket. If
  * that range ends within one and a half widths of a confirmed point, the
  * next point tries to close the bracket from there, else it goes to the
  * middle of the range.
  let low_end = guess - error
  let high_end = guess + error
  if low_end < below
    let low_end = below
  end
  if high_end > above
    let high_end = above
  end
  let next = guess
  if low_end < high_end
    let next = (low_end + high_end) / 2
  end
  let from_below = has_below & (high_end - below <= 1.5 * width)
  let from_above = has_above & (above - low_end <= 1.5 * width)
  if from_below & from_above
    if guess - below < above - guess
      let from_above = 0
    else
      let from_below = 0
    end
  end
  if from_below
    let next = below + 0.95 * width
  end
  if from_above
    let next = above - 0.95 * width
  end
  if next <= below | next >= above
    let next = (below + above) / 2
  end
  let x = next
end

* results
let low_below_ua = low_below * 1e6
let low_above_ua = low_above * 1e6
let high_below_ua = high_below * 1e6
let high_above_ua = high_above * 1e6
let unsolved_points = unsolved
let code_low = 24
let code_high = 32
print low_below_ua low_above_ua low_points
print high_below_ua high_above_ua high_points
print unsolved_points code_low code_high
.endc
.end
