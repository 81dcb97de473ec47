Wake-up after a short power-down during the fast window, whole macro with the sequencer
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice
.include $ROOT/cells/vga_macro.spice

* supply, clock and enable with real edges
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clk_src clk 50
* en rises at 100 ns, falls for 100 ns at 400 ns, inside the fast window, and rises again at 500 ns
Ven en_src 0 PWL(0 0 100n 0 100.2n {vdd} 400n {vdd} 400.2n 0 500n 0 500.2n {vdd})
Ren en_src en 50
Vctl vctrl 0 {vctrl*vdd/1.2}

* 10 mVppd differential 50 MHz tone through 50 ohm per side
Bsp sp 0 V = 0.65 + 2.5m * sin(2 * pi * 50e6 * time)
Bsn sn 0 V = 0.65 - 2.5m * sin(2 * pi * 50e6 * time)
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
save inp inn outp outn ready
* The record runs 3.9 us after the second enable, as the wake bench's does after its one.
tran 50p 4.4u 0 1n
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
wrdata restart.dat vin_diff vout_diff
.endc
.end
