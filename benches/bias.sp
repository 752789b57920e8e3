* bias start-up from fast and slow supply ramps and after a short outage, loaded by the core
.param vsup={vdd} ramp=1u down=1 outage=20u edge=1u
.option method=gear

* supply ramp through a pad-like source resistance
* From time down the supply falls to 0 V, stays there for the outage and returns.
Vsupply supply_src 0 pwl(0 0 {ramp} {vsup} {down} {vsup} {down+edge} 0 {down+edge+outage} 0 {down+2*edge+outage} {vsup})
Rsupply supply_src vdd 10

XB vdd 0 iref_bias vbn vcm bias
Viref iref_core iref_bias 0
XC vdd 0 iref_core trim0 trim0 trim0 trim0 trim0 vdd_trim vea veb core
Rtrim_low trim0 0 1k
Rtrim_high vdd vdd_trim 1k

* VBN load, one OTA mirror device into a PMOS diode
XMOTA ota_tail vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XMTAIL ota_tail ota_tail vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM load, plate and input capacitance of the integrator, OTA and comparator
XCVCM vcm 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.control
set num_threads=1
setplot const

* runs: a fast ramp, a slow ramp, and a fast ramp with an outage 30 us later
let settle = vector(3)
let raw = vector(3)
let final = vector(3)
let ramps = vector(3)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let ramps[2] = 1e-6
let downs = vector(3)
let downs[0] = 1
let downs[1] = 1
let downs[2] = 30e-6
let edge = 1e-6
let outage = 20e-6
let stops = vector(3)
let stops[0] = 40e-6
let stops[1] = 150e-6
let stops[2] = 112e-6
let ends = ramps
let ends[2] = downs[2] + 2 * edge + outage
alterparam edge = $&edge
alterparam outage = $&outage
let back_settled = 1

* The settling time is the last sample outside the 2 % band, so a slow drift
* or a late glitch counts against it. A current still outside the band among
* the last 20 samples, which set the final value, has not settled at all.
* A run that stops early still leaves a plot, and a failed read keeps the
* vector of the run before, so the length and end time of each are checked.
* After the outage the band is the fast ramp's running current, so a bias
* that does not start again reads the whole time to the end of the run.
let r = 0
while r lt 3
  let rnow = ramps[r]
  let dnow = downs[r]
  let snow = stops[r]
  alterparam ramp = $&rnow
  alterparam down = $&dnow
  reset
  let current = 0
  let t = 0
  tran 20n $&snow 0 50n
  set p = $curplot
  setplot const
  let current = {$p}.i(Viref)
  let t = {$p}.time
  let n = length(t)
  if length(current) ne n or t[n-1] lt 0.999 * snow
    echo "bias bench: no complete run for run $&r, no figures"
    quit 1
  end
  let final[r] = mean(current[n-20,n-1])
  if r eq 2
    let outside = abs(current - final[0]) gt 0.02 * final[0]
    let last = vecmax(outside * vector(n))
    if last eq n - 1
      let back_settled = 0
    end
  else
    let outside = abs(current - final[r]) gt 0.02 * final[r]
    let last = vecmax(outside * vector(n))
    if last ge n - 20
      echo "bias bench: no settled current for the ramp of $&rnow s, no figures"
      quit 1
    end
  end

  * On a slow ramp the current reaches its band while the supply still
  * rises, and follows it from there: that start-up time is 0, and the raw
  * figure (negative, before the ramp's end) is printed beside it.
  let raw[r] = t[last] - ends[r]
  let settle[r] = raw[r]
  if settle[r] lt 0
    let settle[r] = 0
  end
  let r = r + 1
end

* a start-up that stopped in the zero-current state shows up here
if final[0] lt 0.2e-6 or final[1] lt 0.2e-6 or abs(final[0] - final[1]) gt 0.02 * final[0]
  echo "bias bench: no running state, no figures"
  quit 1
end

let fast_us = settle[0] * 1e6
let slow_us = settle[1] * 1e6
let outage_us = settle[2] * 1e6
let worst_us = vecmax(settle) * 1e6
let iref_ua = final[1] * 1e6
echo "startup_fast_ramp_us = $&fast_us"
echo "startup_slow_ramp_us = $&slow_us"
let slow_raw_us = raw[1] * 1e6
echo "startup_slow_ramp_raw_us = $&slow_raw_us"
* a bias still off at the end reads the time to the end, a lower bound
echo "startup_after_outage_us = $&outage_us"
echo "startup_after_outage_settled = $&back_settled"
echo "startup_time_us = $&worst_us"
echo "iref_ua = $&iref_ua"
.endc
.end
