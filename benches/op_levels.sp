Operating point of the enabled analog top at mid control, for the node sets
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Vctl vctrl 0 {0.5*vdd/1.2}

* 50 ohm source and 200 fF sampler
Vsp sp 0 0.65
Vsn sn 0 0.65
Rsp sp inp 50
Rsn sn inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
Cop outp 0 200f
Con outn 0 200f

.control
op
wrnodev op_levels.txt
.endc
.end
