Gain settling after control steps, analog top with the offset loop released
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0

* vctrl 0.1, 0.5, 0.9, 0.5, 0.1, 0.9, 0.1 V (scaled), 2 ns edges through 1 kohm
* Each level is held for 2 us because the gain still moves by up to 0.3 dB over the last 0.25 us of a
* 1.5 us segment at ss_cold, where it rings slowly after the step from 0.9 to 0.1 V.
Vstep ctl_src 0 PWL(0 {0.1*vdd/1.2} 300n {0.1*vdd/1.2} 302n {0.5*vdd/1.2}
+ 2300n {0.5*vdd/1.2} 2302n {0.9*vdd/1.2}
+ 4300n {0.9*vdd/1.2} 4302n {0.5*vdd/1.2}
+ 6300n {0.5*vdd/1.2} 6302n {0.1*vdd/1.2}
+ 8300n {0.1*vdd/1.2} 8302n {0.9*vdd/1.2}
+ 10300n {0.9*vdd/1.2} 10302n {0.1*vdd/1.2})
Rctl ctl_src vctrl 1k

* 10 mVppd differential 25 MHz tone through 50 ohm per side
Bsp sp 0 V = 0.65 + 2.5m * sin(2 * pi * 25e6 * time)
Bsn sn 0 V = 0.65 - 2.5m * sin(2 * pi * 25e6 * time)
Rsp sp inp 50
Rsn sn inn 50

* analog top with the sampler load
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn vctrl vdd
* Steps of at most 2 ns keep 20 points a period of the tone over the 12.3 us record. They gave
* the same settling times at ss_hot as 200 ps steps, in an eighth of the time.
tran 100p 12.3u 0 2n
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
let control = v(vctrl)
let supply = v(vdd)
wrdata control_step.dat vin_diff vout_diff control supply
.endc
.end
