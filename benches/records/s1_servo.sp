S1's common-mode tap against vcm at vctrl 0.1, 0.5 and 0.9 V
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

* 50 ohm source and 200 fF sampler
Vsp sp 0 0.65
Vsn sn 0 0.65
Rsp sp inp 50
Rsn sn inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

.control
* read S1's tap against vcm at each level, scaled with the supply
* The extracted core names S1's tap xs1_cm, as the headroom bench reads its tail nodes.
alter Vratio dc = 0.083333333
op
let vcm_v = v(xdut.xopen.vcm)
let tap_mv = (v(xdut.xopen.xcore.xs1_cm) - vcm_v) * 1000
let vctrl_v = v(vctrl)
echo "vctrl_0p1_v = $&vctrl_v"
echo "tap_0p1_mv = $&tap_mv"
destroy all

alter Vratio dc = 0.41666667
op
let vcm_v = v(xdut.xopen.vcm)
let tap_mv = (v(xdut.xopen.xcore.xs1_cm) - vcm_v) * 1000
let vctrl_v = v(vctrl)
echo "vctrl_0p5_v = $&vctrl_v"
echo "tap_0p5_mv = $&tap_mv"
destroy all

alter Vratio dc = 0.75
op
let vcm_v = v(xdut.xopen.vcm)
let tap_mv = (v(xdut.xopen.xcore.xs1_cm) - vcm_v) * 1000
let vctrl_v = v(vctrl)
echo "vctrl_0p9_v = $&vctrl_v"
echo "tap_0p9_mv = $&tap_mv"
destroy all
.endc
.end
