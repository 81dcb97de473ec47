Output compression and third harmonic at vctrl 0.1, 0.5 and 0.9 V, stepped 10 MHz tone
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
* vctrl follows the supply: ratio 0.75 is 0.9 V at 1.2 V
Vratio ratio 0 0.75
Bctl vctrl 0 V = v(vdd) * v(ratio)

* output level in Vppd at the small-signal gain, stepped at zero crossings of the tone
* Each step settles for 1, 2 or 3 periods before the period that is fitted, because the gain at
* the low-gain end drifts for about 130 ns after each rise in amplitude.
Vtarget target 0 PWL(0 0.01 200n 0.01 201n 0.02 400n 0.02 401n 0.07 600n 0.07 601n 0.105 800n 0.105 801n 0.2 1100n 0.2 1101n 0.4 1500n 0.4 1501n 0.56 1900n 0.56 1901n 0.8 2300n 0.8 2301n 1.1)
* per-side peak amplitude for 1 Vppd of output, set for each level from its small-signal gain
Vscale scale 0 0.01

* 50 ohm source and 200 fF sampler
Bsp sp0 0 V = 0.65 + v(scale) * v(target) * sin(2 * pi * 10e6 * time)
Bsn sn0 0 V = 0.65 - v(scale) * v(target) * sin(2 * pi * 10e6 * time)
Vacp sp0 sp dc 0 ac 0.5
Vacn sn0 sn dc 0 ac -0.5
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

foreach level 0.1 0.5 0.9
  * scale the input from the small-signal gain at the tone
  let ratio = $level / 1.2
  alter Vratio dc = $&ratio
  ac lin 1 10e6 10e6
  let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let scale = 0.25 / gain
  echo vctrl $level V at 1.2 V: small-signal gain $&gain
  alter Vscale dc = $&scale

  * Stop the 0.1 V level after the 0.8 Vppd step, where its input already swings 0.4 V a side.
  let record = 2.7e-06
  if $level < 0.3
    let record = 2.3e-06
  end

  * step the tone, with time steps of at most a 24th of a period
  tran 1n $&record 0 4.1666667n
  let vin_diff = v(inp) - v(inn)
  let vout_diff = v(outp) - v(outn)
  wrdata p1db_{$level}.dat vin_diff vout_diff
  destroy all
end
.endc
.end
