kt_flash thresholds, offset, decision time and supply current
.option num_threads=1
.include spice/kt_bias.sp
.include spice/kt_flash.sp

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vq vqsrc 0 1.09
rq vqsrc vrefq 1k
cq vrefq 0 10p

* BIAS
* EN held high from DVDD. The comparator currents and VCM come from kt_bias, whose other
* outputs carry the reference diodes of kt_ota1 and kt_ota2 and the sampling load on VBE.
* kt_bias has its own AVDD source, so that iavdd is the flash's current alone.
vavddb avddb 0 {vdd}
.subckt ota_ref AVDD IBIAS
xm IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.8u pd=48.8u
.ends ota_ref
xbias avddb dvdd 0 dvdd vbe1 vbe8 vcm ibo1 ibo2 ib1 ib2 ib3 ib4 ib5 ib6 ib7 enh bias_ok
+ dvok vrefq kt_bias
xlo1 avddb ibo1 ota_ref
xlo2 avddb ibo2 ota_ref
cl1 vbe1 0 2p
cl8 vbe8 0 2p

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

xflash avdd dvdd 0 vrefq enh u2p u2n ckm ckf ib1 ib2 ib3 ib4 ib5 ib6 ib7
+ c1 c2 c3 c4 c5 c6 c7 vh kt_flash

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

* reltol 1e-3 costs about half the CPU of 1e-4 here. At fast it moved comparator 4's
* threshold by one final bracket (4.3 mV).
option reltol=1e-3

* SEARCH STATE
* Vectors made here live in the constant plot and outlast every transient.
* Index 0 is unused so that index k is comparator k.
let vqnom = 1.09
let bin = vqnom/8
let tfirst = 0.25e-6
let tclock = 0.5e-6
let tramp = 2e-9
let tmove = 60e-9                        $ U2 moves while the latch holds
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

* STEP CONTROL
* Breakpoints on the clock after each rising edge keep the steps short while a latch
* regenerates. A step that spanned the snap of a latch driven close to its threshold
* sent Newton far away, PSP103 returned NaN, and the run stopped in 'timestep too small'
* (fast corner, 3.5 ns after an edge, with steps up to 100 ns allowed).
* With kt_bias in the bench, a 2 ns step across the slow corner's decision near 9 ns stopped
* the run on the core's HBT, so the breakpoints are 0.5 ns apart up to 12 ns.
set settle = ( 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8 8.5 9 9.5 10 10.5 11 11.5 12 13 14 15 17 20 25 30 40 )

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
        set pts = ( 0 "$&first" )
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
      set edge = ( "$&rise" 0 "$&step1" 0.125 "$&step2" 0.25 "$&step3" 0.5 "$&risen" 1 )
      foreach after_ns $settle
        let hold = rise + $after_ns*1e-9
        set edge = ( $edge "$&hold" 1 )
      end
      set edge = ( $edge "$&fall" 1 "$&fallen" 0 )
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
  alter @vd[dc] = $&first
  alter @vd[pwl] = [ $pts ]
  alter @vckmon[pwl] = [ $mpts ]
  alter @vckfon[pwl] = [ $fpts ]
  tran 2n $&tstop 0 $&tmax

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
* Both clocks fire on every edge. The first clock, above every window, sets all outputs
* high. Then, from the top comparator down, two clocks each: 5 mV below its threshold
* (falling decision) and 5 mV above it (rising decision). The comparators below stay high.
let top = 3*bin + outer + bin/2
set pts = ( 0 "$&top" )
set bpts = ( 0 0 )
let previous = top
let clocks = 1
foreach k 7 6 5 4 3 2 1
  if beyond[$k] = 0
    foreach sign -1 1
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
  set bpts = ( $bpts "$&rise" 0 "$&step1" 0.125 "$&step2" 0.25 "$&step3" 0.5 "$&risen" 1 )
  foreach after_ns $settle
    let hold = rise + $after_ns*1e-9
    set bpts = ( $bpts "$&hold" 1 )
  end
  set bpts = ( $bpts "$&fall" 1 "$&fallen" 0 )
  let clock = clock + 1
end
let tstop = tfirst + (clocks - 1)*tclock + tread + 10e-9
set bpts = ( $bpts "$&tstop" 0 )
alter @vd[dc] = $&top
alter @vd[pwl] = [ $pts ]
alter @vckmon[pwl] = [ $bpts ]
alter @vckfon[pwl] = [ $bpts ]
tran 2n $&tstop 0 $&tmax

* The power-up operating point leaves the hold latches at mid-rail, so the supply
* current is averaged over the second clock period, after every latch has decided.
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

* FIGURES
* A comparator with no decision counts at the window, 400 ns, so the run stays measured.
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
.endc
.end
