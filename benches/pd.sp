Supply current with the amplifier disabled, whole macro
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
Ven en_src 0 0
Ren en_src en 50
Vctl vctrl 0 {0.9*vdd/1.2}

* quiet input at the common mode through 50 ohm per side
Vsp sp 0 0.65
Vsn sn 0 0.65
Rsp sp inp 50
Rsn sn inn 50

* macro with the sampler load
XMACRO inp inn outp outn vctrl en clk ready vdd 0 vga_macro
Cop outp 0 200f
Con outn 0 200f
Cready ready 0 5f

.control
save vdd i(Vdd)
tran 1n 400n 0 1n

* average over the last 200 ns, with the clock still running
let supply_current = 1
meas tran supply_current avg i(Vdd) from=200n to=400n
if supply_current < 0
  let idd_ua = -supply_current * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "pd: no supply current measured"
end
.endc
.end
