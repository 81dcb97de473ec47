Wake-up from power-down, whole macro with the sequencer
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice
.include $ROOT/cells/vga_macro.spice

* differential input offset in mV, which an at value of offset_mv overrides
.param offset_mv=10

* supply and enable with real edges
Vdd vdd 0 {vdd}
Ven en_src 0 PULSE(0 {vdd} 100n 200p 200p 10u 20u)
Ren en_src en 50

* 50 MHz clock, rising at 5 ns, with edges of about 1.5 ns
* A smooth source sets no breakpoints, where a pulse's four corners a period cut the time step
* and cost half of the record's steps. clk drives only the sequencer's input bridge.
Bclk clk_src 0 V = {vdd/2} * (1 + tanh(3 * sin(2 * pi * 50e6 * (time - 5e-9))))
Rclk clk_src clk 50

Vctl vctrl 0 {vctrl*vdd/1.2}

* 10 mVppd differential 12.5 MHz tone on the input offset, through 50 ohm per side
* The tone lies well above the released offset loop's corner. While fast is high at the top of the
* control range, the loop's corner near 8 MHz takes about 1.5 dB of it, so no wake time there
* reads shorter than the fast window.
Bsp sp 0 V = 0.65 + {offset_mv/2000} + 2.5m * sin(2 * pi * 12.5e6 * time)
Bsn sn 0 V = 0.65 - {offset_mv/2000} - 2.5m * sin(2 * pi * 12.5e6 * time)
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
* Run 4 us, because at ss_cold and vctrl 0.1 V the generator's two loops still ring by 0.15 dB
* between 2.5 and 3 us, more than the 0.1 dB that the measurement allows over the last 0.5 us.
* The tone's half period, 40 ns, sets the resolution of the wake time. Steps of at most 4 ns keep
* 20 points a period of the tone and 2 or more in each half period of the clock, which the
* sequencer's input bridge must see.
tran 100p 4u 0 4n
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
let ready_level = v(ready)
let supply = v(vdd)
wrdata wake.dat vin_diff vout_diff ready_level supply
.endc
.end
