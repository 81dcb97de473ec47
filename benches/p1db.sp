Output compression at maximum gain, stepped 50 MHz tone
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Vctl vctrl 0 {0.9*vdd/1.2}

* 50 ohm source and 200 fF sampler
* per-side peak amplitude, stepped every 120 ns: 5, 10, 20, 40, 60, 80, 100, 120, 140 mVppd differential
Vamp amp 0 PWL(0 0.00125 120n 0.00125 120.1n 0.0025 240n 0.0025 240.1n 0.005 360n 0.005 360.1n 0.01 480n 0.01 480.1n 0.015 600n 0.015 600.1n 0.02 720n 0.02 720.1n 0.025 840n 0.025 840.1n 0.03 960n 0.03 960.1n 0.035)
Bsp sp 0 V = 0.65 + v(amp) * sin(2 * pi * 50e6 * time)
Bsn sn 0 V = 0.65 - v(amp) * sin(2 * pi * 50e6 * time)
Rsp sp inp 50
Rsn sn inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
Cop outp 0 200f
Con outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn
tran 20p 1080n 0 200p
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
wrdata p1db.dat vin_diff vout_diff
.endc
.end
