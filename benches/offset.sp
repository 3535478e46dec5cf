kt_int1 residual offset with the chopper and with the chopper held static
.option num_threads=1
.include spice/kt_int1.sp
.include spice/kt_bias.sp
.include spice/kt_phases.sp

* SUPPLIES AND ENABLE
* Both ramp up from zero with every node (uic), because the operating point of kt_bias with
* the sensing pair at zero current does not converge.
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})
ven en_src 0 pwl(0 0 0.1u 0 0.105u {dvdd})
ren en_src en 1k

* CLOCK
* 1 MHz with 2 ns edges through 100 Ohm, rising at 0.5 us + n us
vclk clk_src 0 pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* STEP LIMIT
* The transient holds the time step to 2 ns, and the corners of this source hold it to 1 ns
* from 4 to 45 ns after every clock edge, so that no step spans the snap of the phases' RC
* delays (doc/notes/chopper.md).
vstep step 0 pwl(0 0 4n 1 5n 0 6n 1 7n 0 8n 1 9n 0 10n 1 11n 0 12n 1 13n 0 14n 1
+ 15n 0 16n 1 17n 0 18n 1 19n 0 20n 1 21n 0 22n 1 23n 0 24n 1 25n 0 26n 1
+ 27n 0 28n 1 29n 0 30n 1 31n 0 32n 1 33n 0 34n 1 35n 0 36n 1 37n 0 38n 1
+ 39n 0 40n 1 41n 0 42n 1 43n 0 44n 1 45n 0 504n 1 505n 0 506n 1 507n 0 508n 1
+ 509n 0 510n 1 511n 0 512n 1 513n 0 514n 1 515n 0 516n 1 517n 0 518n 1 519n 0 520n 1
+ 521n 0 522n 1 523n 0 524n 1 525n 0 526n 1 527n 0 528n 1 529n 0 530n 1 531n 0 532n 1
+ 533n 0 534n 1 535n 0 536n 1 537n 0 538n 1 539n 0 540n 1 541n 0 542n 1 543n 0 544n 1
+ 545n 0 1000n 0) r=0
rstep step 0 1meg

* SEQUENCE
* Levels change 1.5 ns after a rising edge, as from the logic: preset and reset in the cycle
* from 1.5 us, then integration cycles k = 0 to 8 from 2.5 us with CHOP at 0 1 1 0 0 1 1 0 0.
vrun run 0 pwl(0 0 1.5015u 0 1.5017u {dvdd})
vpre pre 0 pwl(0 0 1.5015u 0 1.5017u {dvdd} 2.5015u {dvdd} 2.5017u 0)
vrst rst 0 pwl(0 0 1.5015u 0 1.5017u {dvdd} 2.5015u {dvdd} 2.5017u 0)
vchop chop 0 pwl(0 0 3.5015u 0 3.5017u {dvdd} 5.5015u {dvdd} 5.5017u 0 7.5015u 0 7.5017u {dvdd}
+ 9.5015u {dvdd} 9.5017u 0)
vvz vz 0 0
vfl fl 0 0
vvh vh 0 0
* VREFQ for the supply monitor of kt_bias, the ladder's reference level through its source resistance
vq vrefq_src 0 1.09
rq vrefq_src vrefq 1k

* DEVICE
* Both branches sample VBE1, so the only charge left is the offset.
xbias avdd dvdd 0 en vbe1 vbe8 vcm ibo1 ibo2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 enh bias_ok
+ dvok vrefq kt_bias
xphases avdd dvdd 0 clk run rst pre vz fl vh p1 p1b p2 p2b p1d p1db p2d p2db sa sb sc sd
+ rsth rsthb preh prehb ckm ckf chop dvok cs csb cx cxb kt_phases
xint1 avdd 0 vbe1 vbe1 vcm ibo1 u1p u1n p1 p1b p2 p2b p1d p1db p2d p2db sa sb sc sd
+ rsth rsthb preh prehb cs csb cx cxb kt_int1

* NEXT STAGE
* kt_sc2's sampling caps: U1 in phase one, left plates shorted in phase two
.subckt next_half u1 short vcm p1d p1db p2d p2db avdd
xc vcm plate cap_cmim w=9.07u l=9.07u
xs1 plate p1d u1 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 plate p1db u1 avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 plate p2d short 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 plate p2db short avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends next_half
xnp u1p mid vcm p1d p1db p2d p2db avdd next_half
xnn u1n mid vcm p1d p1db p2d p2db avdd next_half
cu1p u1p 0 20f
cu1n u1n 0 20f
cckm ckm 0 30f
cckf ckf 0 30f

.control
set num_threads=1
save v(u1p) v(u1n) v(vbe1) v(vbe8)
tran 2n 11u 0 2n uic

* U1 late in phase one, once the chopper has swapped and the OTA has settled. The chopper
* is straight at k = 0, 3, 4, 7 and 8.
let tend = time[length(time) - 1]
if tend < 10.999e-6
  echo "offset: the transient stopped at $&tend s"
  quit 1
end
let u1 = v(u1p) - v(u1n)
let dvbe_wave = v(vbe1) - v(vbe8)
meas tran u_k4 find u1 at=6.995u
meas tran u_k7 find u1 at=9.995u
meas tran u_k8 find u1 at=10.995u
meas tran vbe avg v(vbe1) from=7u to=11u
meas tran dvbe avg dvbe_wave from=7u to=11u

* READING SHIFT
* A constant increment e of U1 a cycle moves mu by -2 e / R, and T by A times that. From
* k = 4 to 8 the loop integrates one whole chopper period and passes both swaps. From k = 7
* to 8 it integrates once straight and passes an edge where nothing swaps. The first period
* is left out, because U1 still settles from the reset there at slow.
let r = vbe + 7 * dvbe
let e_dc = (u_k8 - u_k4) / 4
let e_static = u_k8 - u_k7
let residual_c = -2 * e_dc * 840 / r
let static_c = -2 * e_static * 840 / r
echo "r_v = $&r"
echo "residual_c = $&residual_c"
echo "static_c = $&static_c"
.endc
.end
