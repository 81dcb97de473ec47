Gain settling after control steps, analog top with the offset loop released
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0

* vctrl from its starting level to its target level at 200 ns, 2 ns edge through 1 kohm
* Both levels are ratios of the supply, so the control range scales with vdd. The edge source is 0
* at every operating point, so each transient starts settled at the starting level.
Vstart start 0 0.0833
Vtarget target 0 0.4167
Vedge edge 0 PWL(0 0 200n 0 202n 1)
Bctl ctl_src 0 V = v(vdd) * (v(start) + (v(target) - v(start)) * v(edge))
Rctl ctl_src vctrl 1k

* 10 mVppd differential 25 MHz tone through 50 ohm per side, with the small-signal drive in series
Bsp tp 0 V = 0.65 + 2.5m * sin(2 * pi * 25e6 * time)
Bsn tn 0 V = 0.65 - 2.5m * sin(2 * pi * 25e6 * time)
Vsp sp tp DC 0 AC 0.5
Vsn sn tn DC 0 AC -0.5
Rsp sp inp 50
Rsn sn inn 50

* analog top with the sampler load
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn vctrl vdd

* settled gain at the tone at 0.1, 0.5 and 0.9 V (levels in tenths of a volt at 1.2 V)
foreach level 1 5 9
  let ratio = $level / 12
  alter Vstart dc = $&ratio
  ac lin 1 25e6 25e6
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata control_step_ac_0{$level}.dat gain_db
  destroy
end

* one record a step, through 0.1, 0.5, 0.9, 0.5, 0.1, 0.9 and 0.1 V
* Each record runs 2.8 us past its edge, so the post script can read settling times up to 2.5 us
* and still see the gain hold for 0.3 us. Steps of at most 2 ns keep 20 points a period of the tone.
set from = 1
foreach to 5 9 5 1 9 1
  let ratio_from = $from / 12
  let ratio_to = $to / 12
  alter Vstart dc = $&ratio_from
  alter Vtarget dc = $&ratio_to
  tran 100p 3u 0 2n
  let vin_diff = v(inp) - v(inn)
  let vout_diff = v(outp) - v(outn)
  let control = v(vctrl)
  let supply = v(vdd)
  wrdata control_step_0{$from}_0{$to}.dat vin_diff vout_diff control supply
  destroy
  set from = $to
end
.endc
.end
