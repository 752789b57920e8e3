* core with its schematic bias at DC: trim words, supply and dVBE
.param vsup={vdd} word=32
.param bit0={word-2*floor(word/2)}
.param bit1={floor(word/2)-2*floor(word/4)}
.param bit2={floor(word/4)-2*floor(word/8)}
.param bit3={floor(word/8)-2*floor(word/16)}
.param bit4={floor(word/16)-2*floor(word/32)}
.param bit5={floor(word/32)-2*floor(word/64)}

* separate supplies so the core's own current can be read
Vbias vbias 0 {vsup}
Vcore vcore 0 {vsup}
Vint vint 0 {vsup}

Xbias vbias 0 iref vbn vcm bias
XC vcore 0 iref trim0 trim1 trim2 trim3 trim4 trim5 vea veb core

* trim pins from a pad-like source
Vtrim0 trim0_src 0 {vsup*bit0}
Vtrim1 trim1_src 0 {vsup*bit1}
Vtrim2 trim2_src 0 {vsup*bit2}
Vtrim3 trim3_src 0 {vsup*bit3}
Vtrim4 trim4_src 0 {vsup*bit4}
Vtrim5 trim5_src 0 {vsup*bit5}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rtrim5 trim5_src trim5 1k

* The integrator is held idle (phases low, BS low) as the DC load on VEA and VEB.
* Its SUM and OUT are tied to VCM in place of the OTA, as during reset.
XI vint 0 vea veb vcm vcm vcm 0 0 0 0 0 0 integrator

* VBN load, one OTA mirror device
XMOTA vcm vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.51 L=2 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6

Btemp tnode 0 V=temper

* Every op here starts cold, so bias and core start from values near their solution.
.include $ROOT/benches/bias_nodesets.inc
.nodeset v(iref)=0.69 v(xc.agate)={vsup-0.83} v(xc.ugate)={vsup-0.92}
.nodeset v(xc.ngate)=0.59 v(xc.ncas)=0.78 v(vea)=0.63 v(veb)=0.69

.control
set num_threads=1
* Newton converges slowly near this solution, so a loose tolerance stops it
* several microvolts short on VEB - VEA. The tight one keeps every word within
* 1e-4 C of a gmin-stepped solution.
option reltol=1e-7 vntol=1e-9
setplot const
let alpha = 12
let failed = 0
let missing = 1e30
let mu = vector(64)
let icore = vector(64)
let supply = vector(7) * 0.06 + 1.62
let mus = vector(7)
let icores = vector(7)
let dvbes = vector(7)

* Every result is kept in the const plot, because each op opens a new plot
* and hides the vectors of the one before. A failed op or a missing node
* leaves a vector as it was, so every value read is preset to the sentinel 1e30
* and checked.

* corner temperature and local slope of mu at word 32
let tc = missing
let vbe32 = missing
let dvbe32 = missing
let icore32 = missing
let vsup_now = missing
op
set p = $curplot
setplot const
let tc = {$p}.v(tnode)
let vbe32 = {$p}.v(vea)
let dvbe32 = {$p}.v(veb) - vbe32
let icore32 = -{$p}.i(Vcore)
let vsup_now = {$p}.v(vcore)
if tc ge missing or vbe32 ge missing or dvbe32 ge missing or icore32 ge missing or vsup_now ge missing
  echo "core bench: no operating point at word 32"
  quit 1
end
let tk = tc + 273.15
let dvbe_ideal = 8.617333e-5 * tk * ln(8)
let tnext = tc + 1
let mu_hot = missing
let mu_cold = missing
option temp = $&tnext
op
set p = $curplot
setplot const
let mu_hot = alpha * ({$p}.v(veb) - {$p}.v(vea)) / ({$p}.v(vea) + alpha * ({$p}.v(veb) - {$p}.v(vea)))
let tnext = tc - 1
option temp = $&tnext
op
set p = $curplot
setplot const
let mu_cold = alpha * ({$p}.v(veb) - {$p}.v(vea)) / ({$p}.v(vea) + alpha * ({$p}.v(veb) - {$p}.v(vea)))
let dmudt = (mu_hot - mu_cold) / 2
if mu_hot ge missing or mu_cold ge missing or dmudt le 0
  let failed = 1
end
option temp = $&tc

* all 64 words
let c = 0
while c lt 64
  let code = c
  foreach bit 0 1 2 3 4 5
    let level = vsup_now * (code - 2*floor(code/2))
    alter vtrim$bit dc = $&level
    let code = floor(code/2)
  end
  let vbe = missing
  let dvbe = missing
  let icore[c] = missing
  op
  set p = $curplot
  setplot const
  let vbe = {$p}.v(vea)
  let dvbe = {$p}.v(veb) - vbe
  let mu[c] = alpha * dvbe / (vbe + alpha * dvbe)
  let icore[c] = -{$p}.i(Vcore)
  if vbe lt 0.3 or vbe gt 1.0 or dvbe lt 0.02 or dvbe gt 0.1 or icore[c] ge missing
    let failed = 1
  end
  let c = c + 1
end

let trim_down = (mu[0] - mu[32]) / dmudt
let trim_up = (mu[32] - mu[63]) / dmudt
let steps = abs(mu[1,63] - mu[0,62]) / dmudt
let trim_step = vecmax(steps)

* supply sweep at word 32
let k = 0
while k lt 7
  let vnow = supply[k]
  alter vbias dc = $&vnow
  alter vcore dc = $&vnow
  alter vint dc = $&vnow
  let vsup_now = vnow
  let code = 32
  foreach bit 0 1 2 3 4 5
    let level = vsup_now * (code - 2*floor(code/2))
    alter vtrim$bit dc = $&level
    let code = floor(code/2)
  end
  let vbe = missing
  let dvbe = missing
  let icores[k] = missing
  op
  set p = $curplot
  setplot const
  let vbe = {$p}.v(vea)
  let dvbe = {$p}.v(veb) - vbe
  let mus[k] = alpha * dvbe / (vbe + alpha * dvbe)
  let dvbes[k] = dvbe
  let icores[k] = -{$p}.i(Vcore)
  if dvbe lt 0.02 or dvbe gt 0.1 or icores[k] ge missing
    let failed = 1
  end
  let k = k + 1
end
let supply_sens = vecmax(abs(mus[1,6] - mus[0,5])) / 0.06 / dmudt
let core_slope = 100 * vecmax(abs(icores[1,6] - icores[0,5])) / 0.06 / mean(icores)

* The emitter current ratio follows from dVBE, since dVBE = VT ln(8 IB/IA) for
* the 1:8 units, so no device probe is needed and the bench runs on an
* extracted core too.
let vt = 8.617333e-5 * tk
let ratio_slope = 100 * vecmax(abs(dvbes[1,6] - dvbes[0,5])) / 0.06 / vt

if icore[0] le 0 or icore[63] le icore[0] or trim_down le 0 or trim_up le 0
  let failed = 1
end
if failed gt 0
  echo "core bench: an operating point failed or is out of range, no figures"
  quit 1
end

let icore0_ua = icore[0] * 1e6
let icore32_ua = icore[32] * 1e6
let icore63_ua = icore[63] * 1e6
let dvbe_mv = dvbe32 * 1e3
let dvbe_ideal_mv = dvbe_ideal * 1e3
echo "trim_down_c = $&trim_down"
echo "trim_up_c = $&trim_up"
echo "trim_step_c = $&trim_step"
echo "supply_sensitivity_c_per_v = $&supply_sens"
echo "core_current_slope_pct_per_v = $&core_slope"
echo "current_ratio_slope_pct_per_v = $&ratio_slope"
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ideal_mv = $&dvbe_ideal_mv"
let ratio_w0 = mu[0]
let ratio_w32 = mu[32]
let ratio_w63 = mu[63]
echo "ratio_w0 = $&ratio_w0"
echo "ratio_w32 = $&ratio_w32"
echo "ratio_w63 = $&ratio_w63"
echo "core_current_w0_ua = $&icore0_ua"
echo "core_current_w32_ua = $&icore32_ua"
echo "core_current_w63_ua = $&icore63_ua"

* every word's ratio and the local slope at word 32, read by doc/plot_trim.py
set numdgt=10
print dmudt
print mu
.endc
.end
