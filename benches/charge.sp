* charge: ratio delivered as charge in each chop state against the core's DC ratio
.param word=32
.param tclk=1u
.param cint_cu=8
.param alpha=12

* nominal line of production's table
.include $ROOT/build/benches/nominal_line.inc

.include $ROOT/benches/counter_current.inc

* blocks of the loop, the comparator as load
Vdda vdda 0 {vdd}
Xbias vdda 0 iref vbn vcm bias
Xcore vdda 0 iref trim0 trim1 trim2 trim3 trim4 trim5 vea veb core
Xphases vdda 0 clk ph1 ph1d ph2 ph2d cmp phases
Xint vdda 0 vea veb vcm sum out ph1 ph1d ph2 ph2d bs rst integrator
Xota vdda 0 vcm sum out vbn chop ota
Xcmp vdda 0 out vcm cmp rst bsload comparator

* clock, 5 ns edges through the pad's resistance; PH1 of cycle k opens at k us
Vclk clksrc 0 pulse(0 {vdd} 0.5u 5n 5n {tclk/2-5n} {tclk})
Rclk clksrc clk 1k

* trim word through 10 kohm
Vtrim0 trimsrc0 0 {vdd*(word-2*floor(word/2))}
Vtrim1 trimsrc1 0 {vdd*(floor(word/2)-2*floor(word/4))}
Vtrim2 trimsrc2 0 {vdd*(floor(word/4)-2*floor(word/8))}
Vtrim3 trimsrc3 0 {vdd*(floor(word/8)-2*floor(word/16))}
Vtrim4 trimsrc4 0 {vdd*(floor(word/16)-2*floor(word/32))}
Vtrim5 trimsrc5 0 {vdd*floor(word/32)}
Rtrim0 trimsrc0 trim0 10k
Rtrim1 trimsrc1 trim1 10k
Rtrim2 trimsrc2 trim2 10k
Rtrim3 trimsrc3 trim3 10k
Rtrim4 trimsrc4 trim4 10k
Rtrim5 trimsrc5 trim5 10k

* BS follows the stream typed out for the corner's own ratio, chosen by
* temperature, and CHOP turns at the middle. Both reach the analog through 10 kohm.
.include $ROOT/build/benches/charge_stream.inc
Bbs bssrc 0 V={vdd}*(temper < 13 ? v(bs_slow_cold_level) : (temper > 48 ? v(bs_fast_hot_level) : v(bs_tt_level)))
Rbs bssrc bs 10k
Bchop chopsrc 0 V={vdd}*v(chop_level)
Rchop chopsrc chop 10k
Rbs_load bs_slow_cold_level 0 1meg
Rbt_load bs_tt_level 0 1meg
Rbf_load bs_fast_hot_level 0 1meg
Rchop_load chop_level 0 1meg

* Cint shorted through the reset cycle
Vrst rstsrc 0 pwl(0 {vdd} 0.95u {vdd} 0.955u 0)
Rrst rstsrc rst 10k

Vpar_cint par_cint 0 {cint_cu}
Vpar_alpha par_alpha 0 {alpha}
Vpar_a par_a 0 {a_nominal}
Vpar_counter par_counter 0 {counter_current_estimate_ua}
.save v(vdda) v(bs) v(vea) v(veb) v(vcm) v(sum) v(out) v(ph2) v(chop)
.save v(par_cint) v(par_alpha) v(par_a) v(par_half) v(par_counter) i(vdda)

* BS is driven, so the comparator is only a load and needs none of the conversion
* bench's short steps. Their corners moved the charge figure by up to 0.18 C, while
* plain 5 ns steps read within 0.003 C of 0.25 ns steps throughout. KLU reads the same
* figures as the default solver at tt and word 63, in less time.
.option method=gear klu
.tran 0.25n {(2*half+1.2)*tclk} 0 5n

.control
run

* Every measure is preset to the sentinel 1e30 and checked, since a failed
* measure keeps its old value.
let missing = 1e30
let vhalf = v(vdda)[0]/2
let cint = v(par_cint)[0]
let alpha = v(par_alpha)[0]
let half = v(par_half)[0]
let period = 1u

* the core's DC ratio, read before the first switching edge
let vea_dc = missing
let veb_dc = missing
meas tran vea_dc find v(vea) at=0
meas tran veb_dc find v(veb) at=0
if vea_dc ge missing or veb_dc ge missing
  echo "charge: no operating point"
  quit 1
end
let vref = vea_dc + alpha*(veb_dc - vea_dc)
let mu_dc = alpha*(veb_dc - vea_dc)/vref

* OUT - SUM just after PH2 of cycles 1, half, half + 1 and 2 half. Each chop
* state is read over the half - 1 cycles between two marks, so the reset's release
* and the step of SUM at the chop, which a long conversion sees only once, stay out.
* PH2 of cycle k ends at k + 1 us, so each search starts inside that PH2.
let residue = vector(4)
let sum_read = vector(4)
let marks = vector(4)
let marks[0] = 1
let marks[1] = half
let marks[2] = half + 1
let marks[3] = 2*half
let m = 0
while m lt 4
  let tcycle = (marks[m] + 0.75)*period
  let tph2 = missing
  let outk = missing
  let sumk = missing
  meas tran tph2 when v(ph2)=$&vhalf fall=1 from=$&tcycle
  if tph2 ge missing
    echo "charge: no PH2 edge in cycle $&tcycle"
    quit 1
  end
  let tread = tph2 + 5n
  meas tran outk find v(out) at=$&tread
  meas tran sumk find v(sum) at=$&tread
  if outk ge missing or sumk ge missing
    echo "charge: integrator not read at $&tread"
    quit 1
  end
  let residue[m] = outk - sumk
  let sum_read[m] = sumk
  let m = m + 1
end

* the chop must have turned between the middle and the end reads
let chop_before = missing
let chop_after = missing
let tbefore = (marks[1] + 1)*period + 50n
let tafter = (marks[1] + 1)*period + 300n
meas tran chop_before find v(chop) at=$&tbefore
meas tran chop_after find v(chop) at=$&tafter
if chop_before ge missing or chop_after ge missing or chop_before gt vhalf or chop_after lt vhalf
  echo "charge: CHOP did not turn at the middle"
  quit 1
end

* ones of each chop state's read cycles, read well inside every cycle
let ones = vector(2)*0
let k = 1
while k le 2*half
  let tk = k*period + 200n
  let decision = missing
  meas tran decision find v(bs) at=$&tk
  if decision ge missing
    echo "charge: no decision in cycle $&k"
    quit 1
  end
  if decision gt vhalf
    if k gt marks[0] and k le marks[1]
      let ones[0] = ones[0] + 1
    end
    if k gt marks[2] and k le marks[3]
      let ones[1] = ones[1] + 1
    end
  end
  let k = k + 1
end

* OUT must stay in range for the reads to mean anything
let swing = missing
let tstart = period
let tstop = (2*half + 1)*period
meas tran swing max v(out) from=$&tstart to=$&tstop
let low = missing
meas tran low min v(out) from=$&tstart to=$&tstop
if swing ge missing or low ge missing
  echo "charge: OUT not read"
  quit 1
end
let out_swing = swing - low
if out_swing gt 0.6
  echo "charge: OUT swung over 0.6 V, the stream does not fit the corner"
  quit 1
end

* supply current of the analog blocks over the read cycles
let iavg = missing
meas tran iavg avg i(vdda) from=$&tstart to=$&tstop
if iavg ge missing
  echo "charge: no supply current"
  quit 1
end
let supply_current_ua = -iavg*1e6
let macro_current_ua = supply_current_ua + v(par_counter)[0]

let cycles = half - 1
let mu_chop0 = (ones[0] - cint*(residue[1] - residue[0])/vref)/cycles
let mu_chop1 = (ones[1] - cint*(residue[3] - residue[2])/vref)/cycles
let mu_mean = (mu_chop0 + mu_chop1)/2
let a = v(par_a)[0]
let charge_error_c = a*(mu_mean - mu_dc)
let chop_split_c = a*(mu_chop1 - mu_chop0)/2
let mean_error_counts = 8192*(mu_mean - mu_dc)
let offset_mv = 1e3*(sum_read[3] - sum_read[1])/2
let out_swing_mv = 1e3*out_swing
echo "mu_dc = $&mu_dc"
echo "mu_chop0 = $&mu_chop0"
echo "mu_chop1 = $&mu_chop1"
echo "mu_mean = $&mu_mean"
echo "charge_error_c = $&charge_error_c"
echo "chop_split_c = $&chop_split_c"
echo "mean_error_counts = $&mean_error_counts"
echo "offset_mv = $&offset_mv"
echo "out_swing_mv = $&out_swing_mv"
echo "supply_current_ua = $&supply_current_ua"
echo "macro_current_ua = $&macro_current_ua"
.endc
.end
