kt_logic alone: one conversion of a fixed loop pattern through d_cosim
.option num_threads=1

* Kit models and cells for a run by hand; signoff supplies its own and drops these.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dvdd=1.2

.include spice/kt_logic.sp

* SUPPLY
vdvdd dvdd 0 {dvdd}

* CLOCK AND CONTROLS
* Rising edges at 0.5 us + k us. The loop bit is high in every even cycle k from
* 20 ns after its rising edge, so v[n] = 1 for even n with v[0] forced to 0.
vclk clk_src 0 pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
ven en 0 pwl(0 0 100n 0 102n {dvdd})
vbias bias_ok 0 pwl(0 0 100n 0 102n {dvdd})
vc4 c4 0 pulse(0 {dvdd} 520n 2n 2n 998n 2u)

* DEVICE
* Flash thermometer C1..C3 high, C5..C7 low, so r = 4 with C4 high in the reset
* cycle. Offset -37 is 1111011011 in two's complement.
xlogic dvdd 0 clk en bias_ok dvdd dvdd dvdd c4 0 0 0
+ dvdd dvdd 0 dvdd dvdd 0 dvdd dvdd dvdd dvdd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ ready run rst pre vz fl chop kt_logic

.control
save clk ready run code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 dvdd
tran 10n 80u
let last = length(time) - 1
let half = v(dvdd)[last] / 2

let tready = -1
meas tran tready when v(ready)=$&half rise=1

* CODE READBACK
* A bit that is not within 10% of a rail leaves the code unprinted.
let code = 0
let weight = 1
let garbled = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let level = v(code$bit)[last]
  if level > 1.8 * half
    let code = code + weight
  else
    if level > 0.2 * half
      let garbled = garbled + 1
    end
  end
  let weight = 2 * weight
end

if tready > 0
  let ready_us = tready * 1e6
  echo "ready_us = $&ready_us"
  if garbled = 0
    echo "code = $&code"
  end
end
.endc
.end
