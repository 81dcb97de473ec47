Wake-up after a short power-down during the fast window, whole macro with the sequencer
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice
.include $ROOT/cells/vga_macro.spice

* differential input offset in mV, which an at value of offset_mv overrides
.param offset_mv=10

* supply and enable with real edges
* en rises at 100 ns, falls for 100 ns at 400 ns, inside the fast window, and rises again at 500 ns
Vdd vdd 0 {vdd}
Ven en_src 0 PWL(0 0 100n 0 100.2n {vdd} 400n {vdd} 400.2n 0 500n 0 500.2n {vdd})
Ren en_src en 50

* 50 MHz clock, rising at 5 ns, with edges of about 1.5 ns
* A smooth source sets no breakpoints, where a pulse's four corners a period cut the time step
* and cost half of the record's steps. clk drives only the sequencer's input bridge.
Bclk clk_src 0 V = {vdd/2} * (1 + tanh(3 * sin(2 * pi * 50e6 * (time - 5e-9))))
Rclk clk_src clk 50

Vctl vctrl 0 {vctrl*vdd/1.2}

* 10 mVppd differential 12.5 MHz tone on the input offset, through 50 ohm per side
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
* The record runs 3.9 us after the second enable, as the wake bench's does after its one, with the
* wake bench's steps.
tran 100p 4.4u 0 4n
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
let ready_level = v(ready)
let supply = v(vdd)
wrdata restart.dat vin_diff vout_diff ready_level supply
.endc
.end
