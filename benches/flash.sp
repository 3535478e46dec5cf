kt_flash thresholds, offset, decision time and supply current
* Run by benches/flash.py after benches/flash_bias.sp, whose operating point of kt_bias at the
* same corner and seed gives the parameters in bias.spice: the seven comparator currents,
* VCM and the ladder's enable level.
.option num_threads=1
.include spice/kt_flash.sp
.include bias.spice

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vq vqsrc 0 1.09
rq vqsrc vrefq 1k
cq vrefq 0 10p

* BIAS
* kt_bias's outputs as its operating point left them: each comparator's current drawn out
* of its IBIAS pin, as kt_bias's output mirror does, VCM, and the ladder's enable. kt_bias
* itself stays out of the transient: with it in, a clock edge cost 1.7 times the CPU at slow
* (doc/notes/flash-bench.md).
iib1 ib1 0 dc {kt_ib1}
iib2 ib2 0 dc {kt_ib2}
iib3 ib3 0 dc {kt_ib3}
iib4 ib4 0 dc {kt_ib4}
iib5 ib5 0 dc {kt_ib5}
iib6 ib6 0 dc {kt_ib6}
iib7 ib7 0 dc {kt_ib7}
vvcm vcm 0 dc {kt_vcm}
venh enh 0 dc {kt_enh}

* U2 DRIVE
* vd is the differential command about VCM; the control section writes its levels
vd vd 0 dc 0 pwl(0 0 1u 0)
bup upsrc 0 v = v(vcm) + v(vd)/2
bun unsrc 0 v = v(vcm) - v(vd)/2
rup upsrc u2p 5k
run unsrc u2n 5k

* CLOCKS
* The control section writes which clock fires in each period (0 or 1), so a
* threshold clock fires only the comparator group under test. Each rising ramp has
* corners at 1/8, 1/4 and 1/2 of its 2 ns, which keeps the step short while the
* drain switches turn on.
vckmon ckmon 0 pwl(0 0 1u 0)
vckfon ckfon 0 pwl(0 0 1u 0)
bckm ckmsrc 0 v = {vdd}*v(ckmon)
rckm ckmsrc ckm 200
bckf ckfsrc 0 v = {vdd}*v(ckfon)
rckf ckfsrc ckf 200

* STEP GUIDE
* Breakpoints for every clock period, tied to no node of the circuit. A rising edge sits at
* 250 ns of each 500 ns period (tfirst and tclock below). The latches regenerate between
* 2.5 and 12 ns after it, so the breakpoints there are 0.5 ns apart. They sit in this
* repeating source, because a list of them for every edge in the clock sources outgrew
* what the set command takes ("set: too many args.") and the last clocks were dropped.
vguide guide 0 pwl(0 0 252.5n 1 253n 0 253.5n 1 254n 0 254.5n 1 255n 0 255.5n 1 256n 0
+ 256.5n 1 257n 0 257.5n 1 258n 0 258.5n 1 259n 0 259.5n 1 260n 0 260.5n 1 261n 0 261.5n 1
+ 262n 0 263n 1 264n 0 265n 1 267n 0 270n 1 275n 0 280n 1 290n 0 500n 0) r=0

xflash avdd dvdd 0 vrefq enh u2p u2n ckm ckf ib1 ib2 ib3 ib4 ib5 ib6 ib7
+ c1 c2 c3 c4 c5 c6 c7 vh kt_flash

* OPERATING POINT
* A cleared hold latch in each comparator is the point that power-up reaches. Some mismatch
* draws at ss and -40 C found no point from the default guess, since each hold latch has
* more than one DC solution.
.nodeset v(xflash.vh1)=0 v(xflash.vh2)=0 v(xflash.vh3)=0 v(vh)=0
+ v(xflash.vh5)=0 v(xflash.vh6)=0 v(xflash.vh7)=0

* OUTPUT LOADS
* 10 fF of wire and one inverter input on DVDD per output
.subckt logic_load in dvdd vss
xmn out in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xmp out in dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
cin in vss 10f
cout out vss 2f
.ends logic_load
xl1 c1 dvdd 0 logic_load
xl2 c2 dvdd 0 logic_load
xl3 c3 dvdd 0 logic_load
xl4 c4 dvdd 0 logic_load
xl5 c5 dvdd 0 logic_load
xl6 c6 dvdd 0 logic_load
xl7 c7 dvdd 0 logic_load

* VH goes to one AVDD inverter in kt_phases
xlvhn vhb vh 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlvhp vhb vh avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cvh vh 0 10f

.control
set num_threads=1

* The deck keeps the reltol of 1e-4 that the models' header sets. At 1e-3, mismatch draws
* at ss and -40 C found no operating point (NaN across kt_bias and the flash), and others
* stopped in 'timestep too small' a few ns after a clock edge.

* SEARCH STATE
* Vectors made here live in the constant plot and outlast every transient.
* Index 0 is unused so that index k is comparator k.
let vqnom = 1.09
let bin = vqnom/8
let tfirst = 0.75e-6                     $ U2 leaves VCM 680 ns before the first edge
let tclock = 0.5e-6
let tramp = 2e-9
let tmove = 60e-9                        $ U2 moves while the latch holds
let tsettle = tmove + 10e-9
let tread = 470e-9                       $ decision read just before the next edge
let tmax = 20e-9
let resolution = 4.3e-3                  $ final bracket width, 0.03 bin
let inner = bin/4
let outer = 2*bin
let overdrive = 5e-3
let window_ns = 400
let j = vector(8) - 4
let lo = vector(8)
let hi = vector(8)
let bottom = vector(8)
let roof = vector(8)
let stage = vector(8)*0 + 1
let level = vector(8)
let trip = vector(8)
let beyond = vector(8)*0
let vq = 0
let vcm_level = 0
let iavdd = 0
let half = 0
let vhalf = 0
let round = 0
let open = 7
let misread = 0
let failed = 0
let gain_min = 10
let gain_max = 0
let offset = 0
let error_max = 0
let delay_max = 0
let delays = 0
let found = 0
let stopped = 0
let tlast = 0

* SEARCH WINDOWS
* The first bracket is a quarter bin either side, four to six times the offset's sigma
* over seeds, so most comparators finish in four clocks. A bracket that ends on its edge
* is reopened out to two bins, so a threshold that misses half a bin is still measured.
foreach k 1 2 3 4 5 6 7
  let lo[$k] = j[$k]*bin - inner
  let hi[$k] = j[$k]*bin + inner
  let bottom[$k] = lo[$k]
  let roof[$k] = hi[$k]
end

save v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ckm) v(ckf) v(vrefq) v(vcm) v(avdd) v(dvdd) i(vavdd)

* BISECTION
* One clock per open comparator and round, each at the middle of its bracket.
* Comparator k is clocked k-th, so U2 rises through the round, and only its own
* clock fires (CKM for comparator 4, CKF for the others).
* Every transient starts with U2 at VCM and moves it to its first level 60 ns in, so every
* run solves the same operating point. With U2 at the first level from t = 0, one round at
* ss and -40 C found no point where the rounds before it had found one. The first edge
* comes 680 ns later, because the preamp outputs recover from a step of three bins with a
* time constant of about 70 ns at ss and -40 C, and an edge 180 ns after the step decided
* comparator 1 the wrong way.
while (round < 12) and (open > 0)
  set active = ( )
  set pts = ( )
  set mpts = ( 0 0 )
  set fpts = ( 0 0 )
  let clocks = 0
  foreach k 1 2 3 4 5 6 7
    if (hi[$k] - lo[$k] > resolution) and (beyond[$k] = 0)
      let level[$k] = (lo[$k] + hi[$k])/2
      if clocks = 0
        let first = level[$k]
        set pts = ( 0 0 "$&tmove" 0 "$&tsettle" "$&first" )
      else
        let tstep = tfirst + (clocks - 1)*tclock + tmove
        let tend = tstep + 10e-9
        let after = level[$k]
        set pts = ( $pts "$&tstep" "$&previous" "$&tend" "$&after" )
      end
      let rise = tfirst + clocks*tclock
      let step1 = rise + tramp/8
      let step2 = rise + tramp/4
      let step3 = rise + tramp/2
      let risen = rise + tramp
      let fall = rise + tclock/2
      let fallen = fall + tramp
      set edge = ( "$&rise" 0 "$&step1" 0.125 "$&step2" 0.25 "$&step3" 0.5 "$&risen" 1 "$&fall" 1 "$&fallen" 0 )
      if $k = 4
        set mpts = ( $mpts $edge )
      else
        set fpts = ( $fpts $edge )
      end
      let previous = level[$k]
      let clocks = clocks + 1
      set active = ( $active $k )
    end
  end
  let tstop = tfirst + (clocks - 1)*tclock + tread + 10e-9
  set mpts = ( $mpts "$&tstop" 0 )
  set fpts = ( $fpts "$&tstop" 0 )
  alter @vd[dc] = 0
  alter @vd[pwl] = [ $pts ]
  alter @vckmon[pwl] = [ $mpts ]
  alter @vckfon[pwl] = [ $fpts ]
  destroy all
  let tlast = 0
  tran 2n $&tstop 0 $&tmax
  let tlast = time[length(time) - 1]
  if tlast < tstop - 1e-12
    let stopped = 1
    break
  end

  if round = 0
    let vqrun = -1
    meas tran vqrun find v(vrefq) at=$&tfirst > /dev/null
    let vq = vqrun
    let vcmrun = -1
    meas tran vcmrun find v(vcm) at=$&tfirst > /dev/null
    let vcm_level = vcmrun
    let half = v(dvdd)[0]/2
    let vhalf = v(avdd)[0]/2
  end

  let clock = 0
  foreach k $active
    let tat = tfirst + clock*tclock + tread
    let out = -1
    meas tran out find v(c$k) at=$&tat > /dev/null
    if out < -0.5
      let misread = misread + 1
    end
    if out > half
      let hi[$k] = level[$k]
    else
      let lo[$k] = level[$k]
    end
    let clock = clock + 1
  end

  * A finished bracket still on its window edge saw no change of decision there.
  let open = 0
  foreach k 1 2 3 4 5 6 7
    if hi[$k] - lo[$k] <= resolution
      if lo[$k] < bottom[$k] + resolution/4
        if stage[$k] = 1
          let lo[$k] = j[$k]*bin - outer
          let bottom[$k] = lo[$k]
          let stage[$k] = 2
        else
          let beyond[$k] = -1
        end
      end
      if hi[$k] > roof[$k] - resolution/4
        if stage[$k] = 1
          let hi[$k] = j[$k]*bin + outer
          let roof[$k] = hi[$k]
          let stage[$k] = 2
        else
          let beyond[$k] = 1
        end
      end
    end
    if (hi[$k] - lo[$k] > resolution) and (beyond[$k] = 0)
      let open = open + 1
    end
  end
  let round = round + 1
end

* THRESHOLDS
* A bias that did not start leaves VCM near VSS and the tails off.
if vcm_level < 0.8
  echo "kt_bias not started: VCM $&vcm_level V"
  let failed = 1
end
if (open > 0) or (vq <= 0) or (misread > 0)
  let failed = 1
end
foreach k 1 2 3 4 5 6 7
  let trip[$k] = (lo[$k] + hi[$k])/2
  let trip_mv = trip[$k]*1e3
  if beyond[$k] < 0
    let failed = failed + 1
    echo "comparator $k: threshold more than two bins low, under $&trip_mv mV"
  end
  if beyond[$k] > 0
    let failed = failed + 1
    echo "comparator $k: threshold more than two bins high, over $&trip_mv mV"
  end
  if beyond[$k] = 0
    let found = found + 1
    let error = abs(trip[$k] - j[$k]*vq/8)/(vq/8)
    if error > error_max
      let error_max = error
    end
    if j[$k] = 0
      let offset = trip[$k]
      echo "comparator $k: threshold $&trip_mv mV"
    else
      let gain = trip[$k]/(j[$k]*vq/8)
      echo "comparator $k: threshold $&trip_mv mV, gain $&gain"
      if gain < gain_min
        let gain_min = gain
      end
      if gain > gain_max
        let gain_max = gain
      end
    end
  end
end
if open > 0
  echo "threshold search left $&open brackets open after $&round rounds"
end
if misread > 0
  echo "threshold search lost $&misread decisions"
end

* DECISION TIME
* The first edge fires both clock lines with U2 above every window and sets all outputs
* high. Then, from the top comparator down, two edges each on its own line (CKM for
* comparator 4, CKF for the others): 5 mV below its threshold (falling decision) and 5 mV
* above it (rising decision). The comparators below stay high.
* A search that stopped short skips this run.
if stopped = 0
  let top = 3*bin + outer + bin/2
  set pts = ( 0 0 "$&tmove" 0 "$&tsettle" "$&top" )
  set mpts = ( 0 0 )
  set fpts = ( 0 0 )
  let previous = top
  let clocks = 1
  let line = vector(16)*0 + 3             $ clock line of each edge: 1 CKM, 2 CKF, 3 both
  foreach k 7 6 5 4 3 2 1
    if beyond[$k] = 0
      foreach sign -1 1
        let line[clocks] = 2
        if $k = 4
          let line[clocks] = 1
        end
        let after = trip[$k] + ($sign)*overdrive
        let tstep = tfirst + (clocks - 1)*tclock + tmove
        let tend = tstep + 10e-9
        set pts = ( $pts "$&tstep" "$&previous" "$&tend" "$&after" )
        let previous = after
        let clocks = clocks + 1
      end
    end
  end
  let clock = 0
  while clock < clocks
    let rise = tfirst + clock*tclock
    let step1 = rise + tramp/8
    let step2 = rise + tramp/4
    let step3 = rise + tramp/2
    let risen = rise + tramp
    let fall = rise + tclock/2
    let fallen = fall + tramp
    set edge = ( "$&rise" 0 "$&step1" 0.125 "$&step2" 0.25 "$&step3" 0.5 "$&risen" 1 "$&fall" 1 "$&fallen" 0 )
    if line[clock] <> 2
      set mpts = ( $mpts $edge )
    end
    if line[clock] <> 1
      set fpts = ( $fpts $edge )
    end
    let clock = clock + 1
  end
  let tstop = tfirst + (clocks - 1)*tclock + tread + 10e-9
  set mpts = ( $mpts "$&tstop" 0 )
  set fpts = ( $fpts "$&tstop" 0 )
  alter @vd[dc] = 0
  alter @vd[pwl] = [ $pts ]
  alter @vckmon[pwl] = [ $mpts ]
  alter @vckfon[pwl] = [ $fpts ]
  destroy all
  let tlast = 0
  tran 2n $&tstop 0 $&tmax
  let tlast = time[length(time) - 1]
  if tlast < tstop - 1e-12
    let stopped = 1
  end

  * The supply current is averaged over the second clock period (an edge of CKF), after
  * every latch has decided once.
  let tfrom = tfirst + tclock - 5e-9
  let tto = tfrom + tclock
  let iavg = 1
  meas tran iavg avg i(vavdd) from=$&tfrom to=$&tto > /dev/null
  let iavdd = -iavg

  let clock = 1
  foreach k 7 6 5 4 3 2 1
    if beyond[$k] = 0
      set clk = ckf
      if $k = 4
        set clk = ckm
      end
      foreach way fall rise
        let tfrom = tfirst + clock*tclock - 5e-9
        let tedge = -1
        let tout = -1
        meas tran tedge when v($clk)=$&vhalf rise=1 td=$&tfrom > /dev/null
        meas tran tout when v(c$k)=$&half $way=1 td=$&tfrom > /dev/null
        let delay = (tout - tedge)*1e9
        if (tedge < 0) or (tout < 0) or (delay < 0) or (delay > window_ns)
          echo "comparator $k: no $way decision within $&window_ns ns at 5 mV overdrive"
          let delay = window_ns
        else
          echo "comparator $k: $way decision $&delay ns"
        end
        let delays = delays + 1
        if delay > delay_max
          let delay_max = delay
        end
        let clock = clock + 1
      end
    end
  end
end

* FIGURES
* A comparator with no decision counts at the window, 400 ns, so the run stays measured.
* A transient that stopped short, or found no operating point, gives no figure at all.
if stopped > 0
  echo "transient stopped at $&tlast s of $&tstop s"
  let failed = 1
  let delays = 0
  let iavdd = 0
end
if failed = 0
  let offset_mv = offset*1e3
  echo "gain_min = $&gain_min"
  echo "gain_max = $&gain_max"
  echo "offset_mv = $&offset_mv"
  echo "threshold_error_bins = $&error_max"
  echo "vcm_v = $&vcm_level"
end
if delays = 14
  echo "decision_ns = $&delay_max"
end
if iavdd > 0
  let iavdd_ua = iavdd*1e6
  echo "iavdd_ua = $&iavdd_ua"
end
rusage time
.endc
.end
