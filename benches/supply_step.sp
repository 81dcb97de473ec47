Gain after a supply step, analog top with the offset loop released
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supply, a 100 mV step in 10 ns at 300 ns toward the inside of the range
* The step goes up from 1.2 V and below, and down from above 1.25 V.
.param vstep = {vdd < 1.25 ? 0.1 : -0.1}
Vbase base 0 {vdd}
Vstep vdd base PWL(0 0 300n 0 310n {vstep})
Vold old 0 {vdd}
Vnew new 0 {vdd + vstep}

* en tied to the supply, vctrl following it through a ratio
Vfast fast 0 0
Vratio ratio 0 0.0833
Bctl vctrl 0 V = v(vdd) * v(ratio)

* 10 mVppd differential 10 MHz tone through 50 ohm per side, with the small-signal drive in series
Bsp tp 0 V = 0.65 + 2.5m * sin(2 * pi * 10e6 * time)
Bsn tn 0 V = 0.65 - 2.5m * sin(2 * pi * 10e6 * time)
Vsp sp tp DC 0 AC 0.5
Vsn sn tn DC 0 AC -0.5
Rsp sp inp 50
Rsn sn inn 50

* analog top with the sampler load
XDUT inp inn outp outn vctrl vdd fast bias_ok vdd 0 vga_top
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

* KLU, the configurations' solver, stalled this deck's transient after the supply step, so it
* selects Sparse
.option sparse

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn vdd old new

* vctrl 0.1 and 0.9 V at 1.2 V, scaled with the supply
foreach index 0 1
  set level = low
  alter Vratio dc = 0.0833
  if $index = 1
    set level = high
    alter Vratio dc = 0.75
  end

  * supplies of the step
  op
  let supply_old = v(old)
  let supply_new = v(new)
  set supply_old = $&supply_old
  set supply_new = $&supply_new
  destroy

  * step record
  * Steps of at most 2.5 ns keep 40 points a period of the tone, so the transient gain before
  * the step matches the small-signal gain to a few hundredths of a dB.
  tran 1n 2.8u 0 2.5n
  let vin_diff = v(inp) - v(inn)
  let vout_diff = v(outp) - v(outn)
  let supply = v(vdd)
  wrdata supply_step_{$level}.dat vin_diff vout_diff supply
  destroy

  * small-signal gain at the tone, at the old and at the new supply
  ac lin 1 10e6 10e6
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata supply_step_{$level}_old.dat gain_db
  destroy
  alter Vbase dc = $supply_new
  ac lin 1 10e6 10e6
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata supply_step_{$level}_new.dat gain_db
  destroy
  alter Vbase dc = $supply_old
end
.endc
.end
