Transient gain at maximum control after wake-up, whole macro
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice
.include $ROOT/cells/vga_macro.spice

* supply and enable with real edges
Vdd vdd 0 {vdd}
Ven en_src 0 PULSE(0 {vdd} 100n 200p 200p 10u 20u)
Ren en_src en 50

* 50 MHz clock, rising at 5 ns, with edges of about 1.5 ns
* A smooth source sets no breakpoints, where a pulse's four corners a period cut the time step.
Bclk clk_src 0 V = {vdd/2} * (1 + tanh(3 * sin(2 * pi * 50e6 * (time - 5e-9))))
Rclk clk_src clk 50

Vctl vctrl 0 {0.9*vdd/1.2}

* 10 mVppd differential 25 MHz tone through 50 ohm per side
* 25 MHz lies more than a decade above the released offset loop's corner and a decade below the
* upper corner, so each takes less than 0.03 dB of the gain.
Bsp sp 0 V = 0.65 + 2.5m * sin(2 * pi * 25e6 * time)
Bsn sn 0 V = 0.65 - 2.5m * sin(2 * pi * 25e6 * time)
Rsp sp inp 50
Rsn sn inn 50

* macro with the sampler load
XMACRO inp inn outp outn vctrl en clk ready vdd 0 vga_macro
Cop outp 0 200f
Con outn 0 200f
Cready ready 0 5f

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn ready vdd
* Steps of at most 2 ns keep 20 points a period of the tone for the absolute gain.
tran 100p 2.5u 0 2n
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
let ready_level = v(ready)
wrdata function.dat vin_diff vout_diff ready_level
.endc
.end
