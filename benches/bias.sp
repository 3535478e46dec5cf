kt_bias start-up from an enable step
.option num_threads=1

* SUPPLIES AND ENABLE
vavdd avdd 0 {vdd}
* Only the second run reaches the DVDD collapse at 35 us, EN low at 58 us and the slow DVDD
* ramp from 60 us.
vdvdd dvdd 0 pwl(0 {dvdd} 35u {dvdd} 36u 0 60u 0 340u 1.4)
ven en_src 0 pwl(0 0 1u 0 1.005u {dvdd} 58u {dvdd} 58.005u 0)
ren en_src en 1k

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

xdut avdd dvdd 0 en vbe1 vbe8 vcm o1 o2 c1 c2 c3 c4 c5 c6 c7 enh ok dvok kt_bias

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

.endc
.end
