* ota: loop gain of the OTA in the integrator with its switches and comparator load


* supply and bias
Vdda vdda 0 {vdd}
Xbias vdda 0 iref vbn vcm bias

* IREF into a PMOS diode, a stand-in for the core's mirror
XMIREF iref iref vdda vdda sky130_fd_pr__pfet_01v8 W=2.99 L=2 nf=1 ad=0.8671 as=0.8671 pd=6.56 ps=6.56

* emitters through their small-signal resistance, a stand-in for the core
Vea veasrc 0 0.65
Rea veasrc vea 100k
Veb vebsrc 0 0.704
Reb vebsrc veb 12k

* OTA, its input shifted for the range sweep, probe at its output
Xota vdda 0 vcmx sum outa vbn chop ota
Vshift vcmx vcm dc 0 ac 0
Vprobe outa out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

* Sets the operating point with OUT = SUM; 1 GH is an open circuit above a few hundred hertz.
Ldc out sum 1e9

* integrator and comparator as load
Xint vdda 0 vea veb vcm sum out ph1 ph1d ph2 ph2d bs rst integrator
Xcmp vdda 0 out vcm cmp rst bsload comparator

* static phase levels through 1 kohm
Vph1 ph1src 0 0
Vph1d ph1dsrc 0 0
Vph2 ph2src 0 0
Vph2d ph2dsrc 0 0
Vbs bssrc 0 0
Vrst rstsrc 0 0
Vcmp cmpsrc 0 0
Vchop chopsrc 0 0
Rph1 ph1src ph1 1k
Rph1d ph1dsrc ph1d 1k
Rph2 ph2src ph2 1k
Rph2d ph2dsrc ph2d 1k
Rbs bssrc bs 1k
Rrst rstsrc rst 1k
Rcmp cmpsrc cmp 1k
Rchop chopsrc chop 1k

* Every op here starts cold, so the bias and the OTA in unity gain start from values
* near their solution.
.include $ROOT/benches/bias_nodesets.inc
.nodeset v(out)=0.30 v(sum)=0.30 v(xota.x)=0.68 v(xota.mg)=0.68 v(xota.tail)={vdd-0.40} v(xota.pb)={vdd-1.07}

.control
set num_threads=1
save v(vdda) v(chop) v(out) v(outa) i(vprobe) @m.xota.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat]

* A failed op opens a plot of empty vectors and a failed ac opens none, and a
* failed let or meas keeps the old value. So the const plot is made current
* before every analysis, and every value read is preset to one that fails its
* check (the sentinel 1e30 where no other is given).
let missing = 1e30
let vsup = missing
op
let vsup = v(vdda)
if vsup ge missing
  echo "ERROR: no operating point"
  quit 1
end
set hi = "$&vsup"
set failed = 0
set worst = 1000

* Every configuration in both chop states. CHOP is checked at its pin first, because
* a state that never reached the OTA would repeat the other one's margins.
foreach chop 0 1
  alter vph1 dc = 0
  alter vph1d dc = 0
  alter vph2 dc = 0
  alter vph2d dc = 0
  alter vbs dc = 0
  alter vrst dc = 0
  alter vcmp dc = 0
  if $chop = 1
    alter vchop dc = $hi
  else
    alter vchop dc = 0
  end
  setplot const
  let choplevel = missing
  op
  let choplevel = v(chop)
  if choplevel ge missing
    echo "ERROR: no CHOP level in state $chop"
    quit 1
  end
  if ($chop = 1 and choplevel < 0.9*$hi) or ($chop = 0 and choplevel > 0.1*$hi)
    echo "ERROR: CHOP pin not in state $chop"
    quit 1
  end

  * 1: VBE branch in PH2, 2: dVBE branch in PH2, 3: PH1 hold, 4: reset cycle with the preset branch
  foreach config 1 2 3 4
    alter vph1 dc = 0
    alter vph1d dc = 0
    alter vph2 dc = 0
    alter vph2d dc = 0
    alter vbs dc = 0
    alter vrst dc = 0
    alter vcmp dc = 0
    if $config = 1
      set name = cu_chop$chop
      alter vph2 dc = $hi
      alter vph2d dc = $hi
      alter vbs dc = $hi
    end
    if $config = 2
      set name = alpha_chop$chop
      alter vph2 dc = $hi
      alter vph2d dc = $hi
    end
    if $config = 3
      set name = hold_chop$chop
      alter vph1 dc = $hi
      alter vph1d dc = $hi
      alter vbs dc = $hi
    end
    if $config = 4
      set name = reset_chop$chop
      alter vph2 dc = $hi
      alter vph2d dc = $hi
      alter vbs dc = $hi
      alter vrst dc = $hi
    end

    * Middlebrook's double injection
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    setplot const
    ac dec 40 10k 1g
    let tv = -v(outa)/v(out)
    set vplot = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    setplot const
    ac dec 40 10k 1g
    let ti = -i(vprobe)/(1 + i(vprobe))
    let tv = {$vplot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loop)
    let loopdeg = 180*cph(loop)/pi

    * At 10 kHz the loop must have gain and lag. A positive-feedback loop leads there
    * instead, and 180 + phase at its crossing would read as a wide margin.
    let lowdb = missing
    let lowdeg = missing
    let lowdb = loopdb[0]
    let lowdeg = loopdeg[0]
    let ugf = 0
    if lowdb ge missing or lowdeg ge missing
      echo "ERROR: no loop gain with $name"
    else
      if lowdb le 0 or lowdeg ge 0 or lowdeg le -180
        echo "ERROR: no negative-feedback loop gain at 10 kHz with $name"
      else
        meas ac ugf when loopdb=0 fall=1
        if ugf = 0
          echo "ERROR: no unity-gain crossing with $name"
        end
      end
    end
    if ugf = 0
      set failed = 1
    else
      let phase = 1000
      meas ac phase find loopdeg at=$&ugf
      if phase = 1000
        echo "ERROR: no phase at the crossing with $name"
        set failed = 1
      else
        let pm = 180 + phase
        let ugfmhz = ugf/1e6
        echo "pm_{$name}_deg = $&pm"
        echo "ugf_{$name}_mhz = $&ugfmhz"
        if pm < $worst
          set worst = "$&pm"
        end
      end
    end
  end
end

if $failed = 1
  echo "ERROR: loop gain measurement failed"
  quit 1
end
echo "phase_margin_deg = $worst"

* Input range in the reset configuration with CHOP high, the last state above: loop gain
* at 10 Hz and the tail's saturation as the input is shifted above VCM in 10 mV steps, up
* to 0.5 V.
set gain0 = 0
set margin = -1
set step = 0
set stop = 0
repeat 51
  let shift = $step*0.01
  set shiftv = "$&shift"
  alter vshift dc = $shiftv
  setplot const
  let vds = missing
  let vdsat = missing
  let gain = missing
  op
  let vds = abs(@m.xota.xmt1.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
  if vds ge missing or vdsat ge missing
    echo "ERROR: no operating point at an input shift of $shiftv V"
    quit 1
  end
  if vds < vdsat
    set stop = 1
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  setplot const
  ac lin 1 10 10
  let tv = -v(outa)/v(out)
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  setplot const
  ac lin 1 10 10
  let ti = -i(vprobe)/(1 + i(vprobe))
  let tv = {$vplot}.tv
  let gain = mag((tv*ti - 1)/(tv + ti + 2))
  if gain ge missing
    echo "ERROR: no loop gain at an input shift of $shiftv V"
    quit 1
  end
  if $step = 0
    set gain0 = "$&gain"
  end
  if gain < $gain0/2
    set stop = 1
  end
  if $stop = 1
    break
  end
  set margin = $shiftv
  let next = $step + 1
  set step = "$&next"
end
if $gain0 < 10
  echo "ERROR: no loop gain at VCM"
  quit 1
end
if $margin < 0
  echo "ERROR: OTA gain or tail fails at VCM"
  quit 1
end
let gain0db = db($gain0)
echo "dc_gain_db = $&gain0db"
echo "input_margin_v = $margin"
.endc
.end
