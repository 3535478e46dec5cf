kt_bias operating point for the flash bench: comparator currents, VCM and the ladder enable
* benches/flash.py runs this deck first, at the corner and seed of the flash run, and hands
* the figures to benches/flash.sp as parameters.
.option num_threads=1
.include spice/kt_bias.sp
.include spice/kt_flash.sp

* SUPPLIES AND REFERENCE
* benches/flash.py ramps these from zero over 100 ns for the power-up transient that it runs
* where the operating point is not found or is the one with kt_bias off.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vq vqsrc 0 1.09
rq vqsrc vrefq 1k
cq vrefq 0 10p

* BIAS
* EN held high from DVDD. kt_bias's other outputs carry the reference diodes of kt_ota1 and
* kt_ota2 and the sampling load on VBE. A 0 V source on each comparator line reads its current.
.subckt ota_ref AVDD IBIAS
xm IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.8u pd=48.8u
.ends ota_ref
xbias avdd dvdd 0 dvdd vbe1 vbe8 vcm ibo1 ibo2 kb1 kb2 kb3 kb4 kb5 kb6 kb7 enh bias_ok
+ dvok vrefq kt_bias
xlo1 avdd ibo1 ota_ref
xlo2 avdd ibo2 ota_ref
cl1 vbe1 0 2p
cl8 vbe8 0 2p
vm1 ib1 kb1 0
vm2 ib2 kb2 0
vm3 ib3 kb3 0
vm4 ib4 kb4 0
vm5 ib5 kb5 0
vm6 ib6 kb6 0
vm7 ib7 kb7 0

* FLASH
* U2 at VCM and both clocks low, as between conversions
bup u2p 0 v = v(vcm)
bun u2n 0 v = v(vcm)
xflash avdd dvdd 0 vrefq enh u2p u2n 0 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7
+ c1 c2 c3 c4 c5 c6 c7 vh kt_flash

* The started bias is the point that power-up reaches; the off state of kt_bias is also a
* DC solution.
.nodeset v(vcm)=1.4 v(xflash.vh1)=0 v(xflash.vh2)=0 v(xflash.vh3)=0 v(vh)=0
+ v(xflash.vh5)=0 v(xflash.vh6)=0 v(xflash.vh7)=0

.control
set num_threads=1
op
let kt_vcm = v(vcm)
let kt_enh = v(enh)
let kt_bias_ok = v(bias_ok)
let kt_ib1 = i(vm1)
let kt_ib2 = i(vm2)
let kt_ib3 = i(vm3)
let kt_ib4 = i(vm4)
let kt_ib5 = i(vm5)
let kt_ib6 = i(vm6)
let kt_ib7 = i(vm7)
echo "kt_vcm = $&kt_vcm"
echo "kt_enh = $&kt_enh"
echo "kt_bias_ok = $&kt_bias_ok"
echo "kt_ib1 = $&kt_ib1"
echo "kt_ib2 = $&kt_ib2"
echo "kt_ib3 = $&kt_ib3"
echo "kt_ib4 = $&kt_ib4"
echo "kt_ib5 = $&kt_ib5"
echo "kt_ib6 = $&kt_ib6"
echo "kt_ib7 = $&kt_ib7"
.endc
.end
