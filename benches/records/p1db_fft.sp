Output compression at maximum gain from steady 50 MHz tones, one transient a level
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

* steady tone, per-side peak amplitude set for each level
Vamp amp 0 0.00125
Bsp sp 0 V = 0.65 + v(amp) * sin(2 * pi * 50e6 * time)
Bsn sn 0 V = 0.65 - v(amp) * sin(2 * pi * 50e6 * time)

* 50 ohm source and 200 fF sampler
Rsp sp inp 50
Rsn sn inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn

* input levels in mVppd at the source, each its own transient
foreach level 5 60 80 100 120
  let amp = $level / 4000
  alter Vamp dc = $&amp
  echo p1db_fft: input $level mVppd

  * run 20 periods and keep the last 10 on a uniform 20 ps grid
  tran 20p 400n 0 100p
  linearize inp inn outp outn
  let vin_diff = v(inp) - v(inn)
  let vout_diff = v(outp) - v(outn)
  wrdata p1db_fft_{$level}.dat vin_diff vout_diff
  destroy all
end
.endc
.end
