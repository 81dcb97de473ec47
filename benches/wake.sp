Wake-up from power-down, whole macro with the sequencer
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
* Run 4 us, because at ss_cold and vctrl 0.1 V the generator's two loops still ring by 0.15 dB
* between 2.5 and 3 us, more than the 0.1 dB that the measurement allows over the last 0.5 us.
* Steps of at most 1 ns keep 20 points a period of the tone, which gave the same wake time at
* ss_cold as 100 ps steps in a fifth of the time.
tran 50p 4u 0 1n
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
wrdata wake.dat vin_diff vout_diff
.endc
.end
