kt_ota2 loop gain in its integration network
.option num_threads=1
.include spice/kt_bias.sp

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref ref 0 1.1

* BIAS LOADS
* kt_ota1's reference diode on IBO1, a comparator's two diodes on each IBCk
.subckt ota1_ref AVDD IBIAS
xm IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.8u pd=48.8u
.ends ota1_ref
.subckt comp_ref AVDD IBIAS
xm1 IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm2 IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends comp_ref

* INTEGRATION NETWORK HALF
* The loop opens at the OTA input. vinj is a series voltage injection and iinj a
* shunt current injection, one of them active in each copy below, so that the two
* copies together give the loop gain with the gate load on the network side.
.subckt int2_half out sum gate vcm ref cmfb params: vi=0 ii=0 ph=0
xcint1 sum out cap_cmim w=9.08u l=9.08u
xcint2 sum out cap_cmim w=9.08u l=9.08u
rdc sum out 10g
xcs sum ins cap_cmim w=9.08u l=9.08u
xcd sum ind cap_cmim w=6.4u l=6.4u
rsws ins ref 1k
rswd ind ref 1k
cw_sum sum 0 20f
vinj gate sum dc 0 ac {vi} {ph}
iinj 0 gate dc 0 ac {ii} {ph}

* seven preamp inputs and CMFB caps
xcload out 0 cap_cmim w=9.62u l=9.62u
xccm out cmfb cap_cmim w=5.75u l=5.75u
xccs out cmfb cap_cmim w=4.05u l=4.05u
cw_out out 0 50f
.ends int2_half

* OTA IN ITS LOOP
* Each copy has its own kt_bias, so both copies sit at the same operating point.
.subckt int2_loop avdd dvdd ref params: vi=0 ii=0
xbias avdd dvdd 0 dvdd vbe1 vbe8 vcm ibo1 ibo2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 enh bias_ok
+ dvok ref kt_bias
vib ibias ibo2 0
xdut avdd 0 inp inn outp outn cmfb vcmb ibias kt_ota2
xl1 avdd ibo1 ota1_ref
xlc1 avdd ibc1 comp_ref
xlc2 avdd ibc2 comp_ref
xlc3 avdd ibc3 comp_ref
xlc4 avdd ibc4 comp_ref
xlc5 avdd ibc5 comp_ref
xlc6 avdd ibc6 comp_ref
xlc7 avdd ibc7 comp_ref
cl1 vbe1 0 2p
cl8 vbe8 0 2p
xhalfp outp sump inn vcm ref cmfb int2_half vi={vi} ii={ii} ph=0
xhalfn outn sumn inp vcm ref cmfb int2_half vi={vi} ii={ii} ph=180

* The refreshed CMFB caps hold VCM - VCMB, so CMFB = VCMB + (Vocm - VCM) at DC.
* The source acts through 10 GOhm only, which is open above a few Hz.
rcmp outp ocm 10g
rcmn outn ocm 10g
bcm cmdc 0 v = v(ocm) - v(vcm) + v(vcmb)
rcm cmdc cmfb 10g
.ends int2_loop

xvolt avdd dvdd ref int2_loop vi=0.5 ii=0
xcurr avdd dvdd ref int2_loop vi=0 ii=0.5

.control
* BIAS AT THE OPERATING POINT
op
let ibias_ua = i(v.xvolt.vib) * 1e6
let vcm_v = v(xvolt.vcm)
echo "ibias_ua = $&ibias_ua"
echo "vcm_v = $&vcm_v"
set started = 0
if ibias_ua > 2
  if vcm_v > 0.8
    set started = 1
  end
end

ac dec 40 1 1g

* LOOP GAIN
let vx = v(xvolt.inn) - v(xvolt.inp)
let vy = v(xvolt.sump) - v(xvolt.sumn)
let tv = -vy / vx
let inet = i(v.xcurr.xhalfp.vinj) - i(v.xcurr.xhalfn.vinj)
let ti = inet / (1 - inet)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
let freq = real(frequency)

* OTA GAIN
let gain = (v(xvolt.outp) - v(xvolt.outn)) / (v(xvolt.inp) - v(xvolt.inn))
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
