servo: phase margin of the servo loop over the whole operating I1 range
* VOUT - VIN = 0.2 (VIN 1.8 / VOUT 2.0), 0.5 (1.8 / 2.3), 1.0 (1.3 / 2.3), 1.6 (1.0 / 2.6) and 2.3 V
* (1.0 / 3.3). EN high, HOLD high (ramp held at VP, a static operating point), CLK low. The loop is
* opened at the OTA output by Middlebrook's method: a voltage injection VINJ in series between the
* OTA's output VGO and the quad's gate VG gives Tv = -v(vgo)/v(vg), a current injection IINJ into
* VG gives Ti = -i_y/i_x (i_y the current from VGO to VG, i_x the current into the gate side), and
* the operating point is untouched. benches/servo_core.spice is generated from the core by
* benches/gen_servo_core.tcl. meas/post_servo.tcl combines T = (Tv Ti - 1)/(Tv + Ti + 2) and takes
* the lowest phase margin.

.include benches/empas_tb.inc
.include benches/servo_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold vgo vg empas_core_servo
VINJ vg vgo dc 0 ac 0
IINJ 0 vg dc 0 ac 0

.param vin_v = 1.8
.param vout_v = 2.0
VVIN vin_s 0 {vin_v}
VVOUT vout_s 0 {vout_v}
VEN en_s 0 {dvdd}
VHOLD hold_s 0 {dvdd}
VCLK clk_s 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
foreach pt 1 2 3 4 5
  let k = k + 1
  * the point's VIN and VOUT
  if k = 1
    alterparam vin_v = 1.8
    alterparam vout_v = 2.0
  end
  if k = 2
    alterparam vin_v = 1.8
    alterparam vout_v = 2.3
  end
  if k = 3
    alterparam vin_v = 1.3
    alterparam vout_v = 2.3
  end
  if k = 4
    alterparam vin_v = 1.0
    alterparam vout_v = 2.6
  end
  if k = 5
    alterparam vin_v = 1.0
    alterparam vout_v = 3.3
  end
  reset
  op
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 1g
  let tv = -v(vgo)/v(vg)
  set pv = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 1g
  let iy = -i(vinj)
  let ti = -iy/(iy + 1)
  let tv_re = real({$pv}.tv)
  let tv_im = imag({$pv}.tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata servo_{$&k}.dat tv_re tv_im ti_re ti_im
end
.endc
.end
