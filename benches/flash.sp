kt_flash thresholds, offset, decision time and supply current
.option num_threads=1
.include spice/kt_flash.sp

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
venh enh 0 {vdd}
vq vqsrc 0 1.09
rq vqsrc vrefq 1k
cq vrefq 0 10p

* U2 DRIVE
* vd is the differential command about VCM; the control section writes its levels
vd vd 0 dc 0 pwl(0 0 1u 0)
bup upsrc 0 v = 1.36 + v(vd)/2
bun unsrc 0 v = 1.36 - v(vd)/2
rup upsrc u2p 5k
run unsrc u2n 5k

* CLOCKS
* rising edges at 0.5 us + n us, both clocks together
vckm ckmsrc 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rckm ckmsrc ckm 200
vckf ckfsrc 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rckf ckfsrc ckf 200

* BIAS CURRENTS
ib1 ib1 0 1u
ib2 ib2 0 1u
ib3 ib3 0 1u
ib4 ib4 0 1u
ib5 ib5 0 1u
ib6 ib6 0 1u
ib7 ib7 0 1u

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
cvh vh 0 10f

.control
set num_threads=1

* SEARCH STATE
* Vectors made here live in the constant plot and outlast every transient.
* Index 0 is unused so that index k is comparator k.
let vqnom = 1.09
let tfirst = 0.5e-6
let tclock = 1e-6
let tmove = 100e-9                       $ U2 moves while the latch holds
let tread = 950e-9                       $ decision read just before the next edge
let resolution = 4e-3                    $ final bracket width, 0.03 bin
let overdrive = 5e-3
let j = vector(8) - 4
let lo = vector(8)
let hi = vector(8)
let lo0 = vector(8)
let hi0 = vector(8)
let level = vector(8)
let trip = vector(8)
let found = vector(8)*0
let vq = 0
let iavdd = 0
let half = 0
let vhalf = 0
let round = 0
let widest = 1
let failed = 0
let misread = 0
let edge = resolution/4
let gain_min = 10
let gain_max = 0
let offset = 0
let error_max = 0
let delay_max = 0
let delays = 0

* SEARCH WINDOWS
* One bin on either side of the expected threshold, so that a threshold that misses the
* half-bin target is still measured
foreach k 1 2 3 4 5 6 7
  let expected = j[$k]*vqnom/8
  let window = vqnom/8
  let lo[$k] = expected - window
  let hi[$k] = expected + window
  let lo0[$k] = lo[$k]
  let hi0[$k] = hi[$k]
end

save v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ckm) v(ckf) v(vrefq) v(avdd) v(dvdd) i(vavdd)

* BISECTION
* One clock per unfinished comparator and round, each at the middle of its bracket;
* comparator k is clocked k-th, so U2 rises through the round.
while (round < 12) and (widest > resolution)
  set active = ( )
  set pts = ( )
  let clocks = 0
  foreach k 1 2 3 4 5 6 7
    if hi[$k] - lo[$k] > resolution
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
      let previous = level[$k]
      let clocks = clocks + 1
      set active = ( $active $k )
    end
  end
  alter @vd[dc] = $&first
  alter @vd[pwl] = [ $pts ]
  let tstop = tfirst + (clocks - 1)*tclock + tread + 10e-9
  tran 2n $&tstop 0 50n

  * The power-up operating point leaves the hold latches at mid-rail, so the supply
  * current is averaged over the second clock period, after every latch has decided.
  if round = 0
    let vqrun = -1
    meas tran vqrun find v(vrefq) at=$&tfirst > /dev/null
    let vq = vqrun
    let half = v(dvdd)[0]/2
    let vhalf = v(avdd)[0]/2
    let tfrom = tfirst + tclock - 5e-9
    let tto = tfrom + tclock
    let iavg = 1
    if clocks > 2
      meas tran iavg avg i(vavdd) from=$&tfrom to=$&tto > /dev/null
    end
    let iavdd = -iavg
  end

  let clock = 0
  foreach k $active
    let tat = tfirst + clock*tclock + tread
    let out = -1
    meas tran out find v(c$k) at=$&tat > /dev/null
    if out < 0
      let misread = misread + 1
    end
    if out > half
      let hi[$k] = level[$k]
    else
      let lo[$k] = level[$k]
    end
    let clock = clock + 1
  end

  let widest = 0
  foreach k 1 2 3 4 5 6 7
    if hi[$k] - lo[$k] > widest
      let widest = hi[$k] - lo[$k]
    end
  end
  let round = round + 1
end

* THRESHOLDS
* A bracket still touching its window edge means no decision change was seen there.
foreach k 1 2 3 4 5 6 7
  let trip[$k] = (lo[$k] + hi[$k])/2
  let trip_mv = trip[$k]*1e3
  if (widest > resolution) or (vq <= 0) or (misread > 0)
    let failed = failed + 1
  else
    if lo[$k] < lo0[$k] + edge
      let failed = failed + 1
      echo "comparator $k: threshold below its window, under $&trip_mv mV"
    else
      if hi[$k] > hi0[$k] - edge
        let failed = failed + 1
        echo "comparator $k: threshold above its window, over $&trip_mv mV"
      else
        let found[$k] = 1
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
  end
end
if widest > resolution
  echo "threshold search stopped at a $&widest V bracket"
end
if misread > 0
  echo "threshold search lost $&misread decisions"
end

* DECISION TIME
* Three clocks per comparator at its threshold -5, +5 and -5 mV: the second edge
* gives the rising decision and the third the falling one.
set pts = ( )
let clocks = 0
foreach k 1 2 3 4 5 6 7
  if found[$k] = 1
    foreach sign -1 1 -1
      let after = trip[$k] + ($sign)*overdrive
      if clocks = 0
        let first = after
        set pts = ( 0 "$&first" )
      else
        let tstep = tfirst + (clocks - 1)*tclock + tmove
        let tend = tstep + 10e-9
        set pts = ( $pts "$&tstep" "$&previous" "$&tend" "$&after" )
      end
      let previous = after
      let clocks = clocks + 1
    end
  end
end

if clocks > 0
  alter @vd[dc] = $&first
  alter @vd[pwl] = [ $pts ]
  let tstop = tfirst + (clocks - 1)*tclock + tread + 10e-9
  tran 2n $&tstop 0 50n

  let clock = 0
  foreach k 1 2 3 4 5 6 7
    if found[$k] = 1
      set clk = ckf
      if $k = 4
        set clk = ckm
      end
      let trise_edge = tfirst + (clock + 1)*tclock - 5e-9
      let tfall_edge = trise_edge + tclock
      let tck2 = -1
      let tck3 = -1
      let trise = -1
      let tfall = -1
      meas tran tck2 when v($clk)=$&vhalf rise=1 td=$&trise_edge > /dev/null
      meas tran tck3 when v($clk)=$&vhalf rise=1 td=$&tfall_edge > /dev/null
      meas tran trise when v(c$k)=$&half rise=1 td=$&trise_edge > /dev/null
      meas tran tfall when v(c$k)=$&half fall=1 td=$&tfall_edge > /dev/null
      let drise = (trise - tck2)*1e9
      let dfall = (tfall - tck3)*1e9
      let slowest = drise
      if dfall > drise
        let slowest = dfall
      end
      let quickest = drise
      if dfall < drise
        let quickest = dfall
      end
      if (tck2 < 0) or (tck3 < 0) or (trise < 0) or (tfall < 0) or (quickest < 0) or (slowest > 400)
        echo "comparator $k: no decision within 400 ns at 5 mV overdrive"
      else
        echo "comparator $k: decision $&drise ns rising, $&dfall ns falling"
        let delays = delays + 1
        if slowest > delay_max
          let delay_max = slowest
        end
      end
      let clock = clock + 3
    end
  end
end

* FIGURES
if failed = 0
  let offset_mv = offset*1e3
  echo "gain_min = $&gain_min"
  echo "gain_max = $&gain_max"
  echo "offset_mv = $&offset_mv"
  echo "threshold_error_bins = $&error_max"
end
if delays = 7
  echo "decision_ns = $&delay_max"
end
if iavdd > 0
  let iavdd_ua = iavdd*1e6
  echo "iavdd_ua = $&iavdd_ua"
end
.endc
.end
