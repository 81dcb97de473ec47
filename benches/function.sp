Transient gain at maximum control after wake-up, whole macro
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
Ven en_src 0 PULSE(0 {vdd} 100n 200p 200p 10u 20u)
Ren en_src en 50
Vctl vctrl 0 {0.9*vdd/1.2}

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
save inp inn outp outn ready vdd
tran 50p 2.5u 0 1n
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
let ready_level = v(ready)
wrdata function.dat vin_diff vout_diff ready_level
.endc
.end
