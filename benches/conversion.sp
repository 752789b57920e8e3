* conversion: sensor and counter, one reset cycle and a 128-cycle conversion
.include $ROOT/cells/sensor.spice

.param word=32
.param tclk=1u
.param trelease=6.3u
.param cint_cu=8
.param alpha=12
.param ncycles=128

* nominal line of production's table; a trimmed part uses its own A and B
.include $ROOT/build/benches/nominal_line.inc

.include $ROOT/benches/counter_current.inc

* sensor and its supply
Xdut vdda 0 clk rst chop trim0 trim1 trim2 trim3 trim4 trim5 bs sensor
Vdda vdda 0 {vdd}

* clock, 5 ns edges through the pad's resistance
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

* counter in Icarus with LENGTH = 3 (128 cycles), released after start-up
Vrstn rstnsrc 0 pwl(0 0 {trelease} 0 {trelease+5n} {vdd})
Vlength lengthsrc 0 {vdd}
aadc [clk rstnsrc bs lengthsrc lengthsrc] [clk_d rstn_d bs_d length1_d length0_d] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
acounter [clk_d rstn_d bs_d length1_d length0_d]
+ [rst_d chop_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=300p
adac [rst_d chop_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [rstlogic choplogic code8 code7 code6 code5 code4 code3 code2 code1 code0 done] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* RST and CHOP through transistor drivers on their own supply
Xrstdriver vddl 0 rstlogic rst driver
Xchopdriver vddl 0 choplogic chop driver
Vddl vddl 0 {vdd}

* parameters read back by the measurements
Vpar_release par_release 0 {trelease}
Vpar_cint par_cint 0 {cint_cu}
Vpar_alpha par_alpha 0 {alpha}
Vpar_n par_n 0 {ncycles}
Vpar_a par_a 0 {a_nominal}
Vpar_b par_b 0 {b_nominal}
Vpar_counter par_counter 0 {counter_current_estimate_ua}

.save v(vdda) v(clk) v(bs) v(chop) v(done) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(xdut.vea) v(xdut.veb) v(xdut.vcm) v(xdut.sum) v(xdut.out) v(xdut.ph1) v(xdut.ph2) i(vdda)
.save v(xdut.xintegrator.rp)
.save v(par_release) v(par_cint) v(par_alpha) v(par_n) v(par_a) v(par_b) v(par_counter)

* Steps of 0.1 to 0.4 ns through each comparator decision, from the corners of
* decision_steps.inc, and up to 20 ns where nothing moves. The corners assume the
* clock above (falling edges at 1 us plus whole periods). Against 60 ns of corners
* and 5 ns steps, this took 14% fewer Newton iterations and read the same code, with
* mu_eff lower by 0.0015 C at tt, 0.007 C at slow_cold and 0.032 C at fast_hot (runs
* by hand).
* KLU runs the conversion 1.3 times faster than the default solver and read the same
* code and mu_eff within 2e-6 at tt.
.include $ROOT/build/benches/decision_steps.inc
* At the default reltol mu_eff is converged to about 0.1 C at tt and 0.2 C at fast_hot,
* which the agreement row cannot spare. reltol 1e-4 with trtol 7 reads within 0.007 C
* of reltol 1e-4 with trtol 1, in 60% of its time (tt, runs by hand).
.option method=gear klu reltol=1e-4
.tran 0.25n {trelease+(ncycles+0.6)*tclk} 0 20n

.control
* ngspice drops trtol to 1 while XSPICE devices are in the circuit, so set its usual 7
set xtrtol=7
run
rusage time

* A failed measure keeps its old value, so every measure below is preset to
* the sentinel 1e30 and checked.
let vhalf = v(vdda)[0]/2
let release = v(par_release)[0]
let cint = v(par_cint)[0]
let alpha = v(par_alpha)[0]
let n = v(par_n)[0]
let period = 1u
let missing = 1e30

* e1 registers the first decision, e(n+1) loads CODE
let tfirst = missing
meas tran tfirst when v(clk)=$&vhalf rise=1 from=$&release
if tfirst ge missing
  echo "conversion: no clock edge after release"
  quit 1
end
let tend = tfirst + n*period

* code from the counter
let tdone = missing
meas tran tdone when v(done)=$&vhalf rise=1 from=$&tfirst
if tdone ge missing
  echo "conversion: no DONE pulse"
  quit 1
end
let tread = tdone + 100n
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let level = missing
  meas tran level find v(code$bit) at=$&tread
  if level ge missing
    echo "conversion: CODE bit $bit not read"
    quit 1
  end
  if level gt vhalf
    let code = code + weight
  end
  let weight = weight*2
end

* sampled emitter voltages, decisions, VCM disturbance and chop state, cycle by cycle
let ones = 0
let vbe_sum = 0
let vbe_count = 0
let dvbe_sum = 0
let dvbe_count = 0
let vcm_one = 0
let vcm_zero = 0
let first_bs = missing
let chop_misplaced = 0
let offset_sum0 = 0
let offset_sum1 = 0
let k = 0
while k lt n
  let tk = tfirst + k*period
  let tprev = tk - period/2
  let decision = missing
  let chop_level = missing
  let tph1 = missing
  let tph2 = missing
  meas tran decision find v(bs) at=$&tk
  meas tran chop_level find v(chop) at=$&tk
  meas tran tph1 when v(xdut.ph1)=$&vhalf fall=1 from=$&tprev
  meas tran tph2 when v(xdut.ph2)=$&vhalf fall=1 from=$&tk
  if decision ge missing
    echo "conversion: no decision in cycle $&k"
    quit 1
  end
  if chop_level ge missing
    echo "conversion: CHOP not read in cycle $&k"
    quit 1
  end
  if tph1 ge missing
    echo "conversion: no PH1 edge in cycle $&k"
    quit 1
  end
  if tph2 ge missing
    echo "conversion: no PH2 edge in cycle $&k"
    quit 1
  end

  * The right plates open first, so a packet's charge is fixed at the end of PH1
  * and PH2. VEA is read there and not at the end of PH1D, by which time the
  * right-plate switch's channel charge has already moved it.
  let tsample = tph1 - 3n
  let tlate = tph2 - 3n
  let tquiet = tprev - 20n
  let vea = missing
  let veb = missing
  let vcm_end = missing
  let vcm_quiet = missing
  let sum_end = missing
  meas tran vea find v(xdut.vea) at=$&tsample
  meas tran veb find v(xdut.veb) at=$&tlate
  meas tran vcm_end find v(xdut.vcm) at=$&tsample
  meas tran vcm_quiet find v(xdut.vcm) at=$&tquiet
  meas tran sum_end find v(xdut.sum) at=$&tsample
  if vea ge missing or veb ge missing or vcm_end ge missing or vcm_quiet ge missing
    echo "conversion: emitter or VCM voltage not read in cycle $&k"
    quit 1
  end
  if sum_end ge missing
    echo "conversion: SUM not read in cycle $&k"
    quit 1
  end

  * CHOP is low for the first n/2 packets and high for the rest
  if k lt n/2
    let offset_sum0 = offset_sum0 + sum_end - vcm_end
    if chop_level gt vhalf
      let chop_misplaced = chop_misplaced + 1
    end
  else
    let offset_sum1 = offset_sum1 + sum_end - vcm_end
    if chop_level lt vhalf
      let chop_misplaced = chop_misplaced + 1
    end
  end
  let vcm_error = abs(vcm_end - vcm_quiet)
  if decision gt vhalf
    let ones = ones + 1
    let vbe_sum = vbe_sum + vea
    let vbe_count = vbe_count + 1
    if vcm_error gt vcm_one
      let vcm_one = vcm_error
    end
  else
    let dvbe_sum = dvbe_sum + veb - vea
    let dvbe_count = dvbe_count + 1
    if vcm_error gt vcm_zero
      let vcm_zero = vcm_error
    end
  end
  if k eq 0
    let first_bs = decision gt vhalf
  end
  let k = k + 1
end

if chop_misplaced gt 0
  echo "conversion: CHOP in the wrong state in $&chop_misplaced cycles"
  quit 1
end

* both branches must have run, or the ratio is undefined
if vbe_count eq 0
  echo "conversion: no VBE cycle"
  quit 1
end
if dvbe_count eq 0
  echo "conversion: no dVBE cycle"
  quit 1
end

* Core ratio from the same run, and the residue-corrected ratio. The residue is Cint's
* charge, read as OUT - SUM, because SUM steps by twice the OTA offset at the chop.
let vbe = vbe_sum/vbe_count
let dvbe = dvbe_sum/dvbe_count
let vref = vbe + alpha*dvbe
let mu = alpha*dvbe/vref
let tstart = tfirst - 20n
let tstop = tend - 20n
let out_start = missing
let out_end = missing
let sum_start = missing
let sum_stop = missing
meas tran out_start find v(xdut.out) at=$&tstart
meas tran out_end find v(xdut.out) at=$&tstop
meas tran sum_start find v(xdut.sum) at=$&tstart
meas tran sum_stop find v(xdut.sum) at=$&tstop
if out_start ge missing or out_end ge missing
  echo "conversion: integrator output not read"
  quit 1
end
if sum_start ge missing or sum_stop ge missing
  echo "conversion: SUM not read at the start or end"
  quit 1
end
let residue_start = out_start - sum_start
let residue_end = out_end - sum_stop
let mu_eff = (ones - cint*(residue_end - residue_start)/vref)/n

* OUT's range and the right plate's lowest point over the conversion
let out_low = missing
let out_high = missing
let plate_low = missing
meas tran out_low min v(xdut.out) from=$&tfirst to=$&tend
meas tran out_high max v(xdut.out) from=$&tfirst to=$&tend
meas tran plate_low min v(xdut.xintegrator.rp) from=$&tfirst to=$&tend
if out_low ge missing or out_high ge missing or plate_low ge missing
  echo "conversion: OUT or right plate range not read"
  quit 1
end
let iavg = missing
meas tran iavg avg i(vdda) from=$&tfirst to=$&tend
if iavg ge missing
  echo "conversion: no supply current"
  quit 1
end

let code_error_counts = code - n*mu
let residue_error_counts = n*(mu_eff - mu)
let supply_current_ua = -iavg*1e6
let macro_current_ua = supply_current_ua + v(par_counter)[0]
let sum_offset_chop0_mv = offset_sum0/(n/2)*1e3
let sum_offset_chop1_mv = offset_sum1/(n - n/2)*1e3
let vbe_mv = vbe*1e3
let dvbe_mv = dvbe*1e3
let vcm_error_one_mv = vcm_one*1e3
let vcm_error_zero_mv = vcm_zero*1e3
let residue_start_mv = residue_start*1e3
let residue_end_mv = residue_end*1e3
let reading_c = v(par_a)[0]*code/n + v(par_b)[0]
let reading_fine_c = v(par_a)[0]*mu_eff + v(par_b)[0]

echo "code = $&code"
echo "reading_c = $&reading_c"
echo "reading_fine_c = $&reading_fine_c"
echo "ones_sampled = $&ones"
echo "code_error_counts = $&code_error_counts"
echo "supply_current_ua = $&supply_current_ua"
echo "macro_current_ua = $&macro_current_ua"
echo "mu = $&mu"
echo "mu_eff = $&mu_eff"
echo "residue_error_counts = $&residue_error_counts"
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "first_bs = $&first_bs"
echo "vcm_error_one_mv = $&vcm_error_one_mv"
echo "vcm_error_zero_mv = $&vcm_error_zero_mv"
echo "out_start_v = $&out_start"
echo "out_end_v = $&out_end"
echo "residue_start_mv = $&residue_start_mv"
echo "residue_end_mv = $&residue_end_mv"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "right_plate_low_v = $&plate_low"
echo "sum_offset_chop0_mv = $&sum_offset_chop0_mv"
echo "sum_offset_chop1_mv = $&sum_offset_chop1_mv"
.endc
.end
