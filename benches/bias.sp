kt_bias start-up from an enable step
.option num_threads=1

* SUPPLIES AND ENABLE
vavdd avdd 0 {vdd}
* Only the second run reaches the DVDD collapse at 35 us, EN low at 58 us and the slow DVDD
* ramp from 60 us.
vdvdd dvdd 0 pwl(0 {dvdd} 35u {dvdd} 36u 0 60u 0 340u 1.4)
ven en_src 0 pwl(0 0 1u 0 1.005u {dvdd} 58u {dvdd} 58.005u 0)
ren en_src en 1k
vq vrefq_src 0 1.09
rq vrefq_src vrefq 1k

* LOADS
* OTA and comparator bias diodes, each through an ammeter
.subckt bias_load AVDD PIN
xm PIN PIN AVDD AVDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias_load
vm1 o1m o1 0
xl1 avdd o1m bias_load
xl2 avdd o2 bias_load
xlc1 avdd c1 bias_load
xlc2 avdd c2 bias_load
xlc3 avdd c3 bias_load
xlc4 avdd c4 bias_load
xlc5 avdd c5 bias_load
xlc6 avdd c6 bias_load
xlc7 avdd c7 bias_load
* sampling caps on the sensing pair, CMFB and right-plate load on VCM
cl1 vbe1 0 2p
cl8 vbe8 0 2p
clcm vcm 0 1p
clok ok 0 10f

xdut avdd dvdd 0 en vbe1 vbe8 vcm o1 o2 c1 c2 c3 c4 c5 c6 c7 enh ok dvok vrefq kt_bias

* AVDD TRIP
* A second instance with EN high sees AVDD fall from the corner's level through the trip
* window at 4 mV/us and rise back, during the second run.
vavdt avdt 0 pwl(0 {vdd} 20u {vdd} 30u 2.9 130u 2.5 230u 2.9 240u {vdd})
vdvdt dvdt 0 {dvdd}
vent ent 0 {dvdd}
xtl1 avdt o1t bias_load
xtl2 avdt o2t bias_load
xtc1 avdt c1t bias_load
xtc4 avdt c4t bias_load
xtrip avdt dvdt 0 ent vbe1t vbe8t vcmt o1t o2t c1t c2t c3t c4t c5t c6t c7t enht okt dvokt vrefq kt_bias
clt1 vbe1t 0 2p
clt8 vbe8t 0 2p
cltcm vcmt 0 1p
cltok okt 0 10f

.control
tran 10n 30u
meas tran off_a avg i(vavdd) from=0.5u to=0.9u
let off_na = -off_a*1e9
echo "off_na = $&off_na"
let iref = i(vm1)
let final = iref[length(iref)-1]
meas tran ten when v(en)={dvdd/2} rise=1
let lo = final*0.99
let hi = final*1.01
let errv = abs(iref-final)
let band = final*0.01
meas tran tlast when errv=band cross=last
if (final > 1e-6) & (tlast > ten)
  let start_us = (tlast - ten)*1e6
  echo "start_us = $&start_us"
end
meas tran tok when v(ok)={dvdd/2} rise=1
if tok > ten
  let ok_us = (tok - ten)*1e6
  echo "bias_ok_us = $&ok_us"
end
let iref_ua = final*1e6
echo "iref_ua = $&iref_ua"

* DVDD COLLAPSE WITH EN HIGH
* EN stays driven high, the harder case for the shifter. The current is taken 20 us after DVDD
* has gone, and the threshold as DVDD comes back at 5 mV/us.
tran 50n 340u
meas tran iavdd avg i(vavdd) from=56u to=58u
meas tran collapse_dvok_v find v(dvok) at=56u
let collapse_ua = -iavdd*1e6
echo "collapse_ua = $&collapse_ua"
echo "collapse_dvok_v = $&collapse_dvok_v"
meas tran dvok_on_v find v(dvdd) when v(dvok)=1.5 rise=1
meas tran trip_fall_v find v(avdt) when v(okt)={dvdd/2} fall=1 td=25u
meas tran trip_rise_v find v(avdt) when v(okt)={dvdd/2} rise=1 td=130u
meas tran ok_before_v min v(okt) from=10u to=20u
let ok_level = 0.9*v(dvdt)[0]
if ok_before_v > ok_level
  echo "trip_fall_v = $&trip_fall_v"
  echo "trip_rise_v = $&trip_rise_v"
  let hysteresis_mv = (trip_rise_v - trip_fall_v)*1e3
  echo "hysteresis_mv = $&hysteresis_mv"
end

.endc
.end
