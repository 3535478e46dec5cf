kt_ota1 loop gain in its integration network
.option num_threads=1
.include spice/kt_bias.sp

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* VREFQ for the supply monitor of kt_bias, the ladder's reference level through its source resistance
vq vrefq_src 0 1.09
rq vrefq_src vrefq 1k

* BIAS LOADS
* kt_ota2's reference diode on IBO2, a comparator's two diodes on each IBCk
.subckt ota2_ref AVDD IBIAS
xm IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.8u pd=48.8u
.ends ota2_ref
.subckt comp_ref AVDD IBIAS
xm1 IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm2 IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends comp_ref

* NEXT STAGE
* kt_sc2's sampling caps, open from U1 in phase two with their left plates shorted
.subckt next_half u1 short vcm p1d p1db p2d p2db avdd
xc vcm plate cap_cmim w=9.07u l=9.07u
xs1 plate p1d u1 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 plate p1db u1 avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 plate p2d short 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 plate p2db short avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends next_half

* FIRST INTEGRATOR IN PHASE TWO
* kt_sc1 and kt_ota1 as kt_int1 joins them, with the loop opened between kt_sc1's OTAP and
* OTAN and the OTA's inputs. P2, SA, SD and CS are high and P1, SB, SC, CX, RSTH and PREH low,
* so each right plate sits on its summing node and the chopper is straight. vinj is a series
* voltage injection and iinj a shunt current injection, one of them active in each copy, and
* the two copies together give the loop gain with the gate load on the OTA side. Each copy
* has its own kt_bias, so both sit at the same operating point.
.subckt int1_loop avdd dvdd vrefq params: vi=0 ii=0
xbias avdd dvdd 0 dvdd vbe1 vbe8 vcm ibo1 ibo2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 enh bias_ok
+ dvok vrefq kt_bias
vib ibias ibo1 0
xl2 avdd ibo2 ota2_ref
xlc1 avdd ibc1 comp_ref
xlc2 avdd ibc2 comp_ref
xlc3 avdd ibc3 comp_ref
xlc4 avdd ibc4 comp_ref
xlc5 avdd ibc5 comp_ref
xlc6 avdd ibc6 comp_ref
xlc7 avdd ibc7 comp_ref
cl1 vbe1 0 2p
cl8 vbe8 0 2p

xsc avdd 0 vbe1 vbe8 vcm scp scn otaop otaon outp outn cmfb vcmb 0 avdd avdd 0 0 avdd 0 avdd
+ avdd 0 0 avdd 0 avdd 0 avdd avdd 0 0 avdd kt_sc1
xdut avdd 0 inp inn otaop otaon cmfb vcmb ibias kt_ota1

* LOOP BREAK
vinjp inp scp dc 0 ac {vi} 0
iinjp 0 inp dc 0 ac {ii} 0
vinjn inn scn dc 0 ac {vi} 180
iinjn 0 inn dc 0 ac {ii} 180

* DC PATHS
* 10 GOhm across each Cint1 gives the summing nodes a DC path, and the refreshed CMFB caps
* hold VCM - VCMB, so CMFB = VCMB + (Vocm - VCM) at DC. Both are open above a few Hz. Note
* that they take milliseconds to settle, so at the operating point below the summing nodes
* still sit where the supply ramp left them (about 0.9 V).
rdcp scn outp 10g
rdcn scp outn 10g
rcmp outp ocm 10g
rcmn outn ocm 10g
bcm cmdc 0 v = v(ocm) - v(vcm) + v(vcmb)
rcm cmdc cmfb 10g

xnp outp mid vcm 0 avdd avdd 0 avdd next_half
xnn outn mid vcm 0 avdd avdd 0 avdd next_half
rmid mid vcm 100g
.ends int1_loop

xvolt avdd dvdd vrefq int1_loop vi=0.5 ii=0
xcurr avdd dvdd vrefq int1_loop vi=0 ii=0.5

.control
* BIAS AT THE OPERATING POINT
* Gmin and source stepping never converge on this loop, and the default transient operating
* point, with the supplies on at once, stopped at NaN at tt and slow on the extracted kt_sc1.
* So the operating point comes straight from a transient that ramps the supplies over 2 us,
* as the part powers up, in 10 ns steps to 20 us.
optran 0 0 0 10n 20u 2u
op
let ibias_ua = i(v.xvolt.vib) * 1e6
let vcm_v = v(xvolt.vcm)
let bias_ok_v = v(xvolt.bias_ok)
echo "ibias_ua = $&ibias_ua"
echo "vcm_v = $&vcm_v"
echo "bias_ok_v = $&bias_ok_v"
set started = 0
if ibias_ua > 2
  if vcm_v > 0.8
    if bias_ok_v > 0.6
      set started = 1
    end
  end
end

ac dec 40 1 1g

* LOOP GAIN
let vx = v(xvolt.inp) - v(xvolt.inn)
let vy = v(xvolt.scp) - v(xvolt.scn)
let tv = -vy / vx
let inet = i(v.xcurr.vinjp) - i(v.xcurr.vinjn)
let ti = inet / (1 - inet)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
let freq = real(frequency)

* OTA GAIN
let gain = (v(xvolt.otaop) - v(xvolt.otaon)) / (v(xvolt.inp) - v(xvolt.inn))
let gaindb = db(gain)

* UNITY CROSSING
let n = length(loopdb)
let k = 1
let found = 0
let pm = 0
while k < n
  if found = 0
    if loopdb[k] < 0
      if loopdb[k-1] >= 0
        let frac = loopdb[k-1] / (loopdb[k-1] - loopdb[k])
        let pm = 180 + loopph[k-1] + frac * (loopph[k] - loopph[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end

* The loop figures stand only on a started bias.
let dcgain = gaindb[0]
if $started = 1
  if dcgain > 0
    echo "dc_gain_db = $&dcgain"
  end
  if found = 1
    echo "pm_deg = $&pm"
  end
end
.endc
.end
