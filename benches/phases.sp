kt_phases non-overlap, and its idle state with DVDD absent
.option num_threads=1

* SUPPLIES
* Both instances ramp up from zero with every node (uic). The first has DVOK on AVDD, the
* second no DVDD and DVOK held low, as the detector holds them.
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
vavddx avddx 0 pwl(0 0 100n {vdd})

* CLOCK
* 1 MHz with 2 ns edges through 100 Ohm, rising at 0.5 us + n us, into both instances
vclk clk_src 0 pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* SEQUENCE
* RUN rises 1.5 ns after the edge at 1.5 us, CHOP toggles every second cycle
vrun run 0 pwl(0 0 1.5015u 0 1.5017u {dvdd})
vchop chop 0 pwl(0 0 3.5015u 0 3.5017u {dvdd} 5.5015u {dvdd} 5.5017u 0)
vlow low 0 0

* DEVICES
xrun avdd dvdd 0 clk run low low low low low p1 p1b p2 p2b p1d p1db p2d p2db sa sb sc sd
+ rsth rsthb preh prehb ckm ckf chop avdd cs csb cx cxb kt_phases
xoff avddx 0 0 clk low low low low low low p1x p1bx p2x p2bx p1dx p1dbx p2dx p2dbx sax sbx scx sdx
+ rsthx rsthbx prehx prehbx ckmx ckfx low 0 csx csbx cxx cxbx kt_phases

.control
set num_threads=1
save v(avdd) v(p1) v(p2) v(run) v(p1x) v(p2x) v(ckmx) v(ckfx) i(vavddx)
tran 1n 8u 0 1n uic

let tend = time[length(time) - 1]
if tend < 7.999e-6
  echo "phases: the transient stopped at $&tend s"
  quit 1
end

* NON-OVERLAP
* Cycles from 3.5 us, at half of AVDD on the switch drivers
meas tran avdd_v find v(avdd) at=7u
let half = avdd_v/2
meas tran p1_fall when v(p1)=half fall=last
meas tran p2_rise when v(p2)=half rise=last
meas tran p2_fall when v(p2)=half fall=last
meas tran p1_rise when v(p1)=half rise=last
let gap12_ns = (p2_rise - p1_fall)*1e9
let gap21_ns = (p1_rise - p2_fall)*1e9
if gap12_ns < 0 | gap21_ns < 0
  echo "phases: a gap is negative ($&gap12_ns, $&gap21_ns ns)"
  quit 1
end
let gap_min = min(gap12_ns, gap21_ns)
let gap_max = max(gap12_ns, gap21_ns)
echo "nonoverlap_min_ns = $&gap_min"
echo "nonoverlap_max_ns = $&gap_max"

* FIRST EDGE
* RUN rises 1.5 ns after the edge at 1.5 us, while CLK is high, so phi2 must stay low until
* CLK falls at 2 us.
meas tran run_p2 max v(p2) from=1.5u to=1.99u
echo "run_p2_v = $&run_p2"

* WITHOUT DVDD
meas tran idle_ua avg i(vavddx) from=4u to=8u
meas tran ckm_idle max v(ckmx) from=4u to=8u
meas tran ckf_idle max v(ckfx) from=4u to=8u
meas tran p1_idle max v(p1x) from=4u to=8u
meas tran p2_idle max v(p2x) from=4u to=8u
let nodvdd_ua = -idle_ua*1e6
let nodvdd_high_v = max(max(ckm_idle, ckf_idle), max(p1_idle, p2_idle))
echo "nodvdd_ua = $&nodvdd_ua"
echo "nodvdd_high_v = $&nodvdd_high_v"
.endc
.end
