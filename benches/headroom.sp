Tail headroom and servo margins over the whole control pin range
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
* vctrl follows the supply through a ratio
Vratio ratio 0 0.75
Bctl vctrl 0 V = v(vdd) * v(ratio)

* 50 ohm source and 200 fF sampler
Vsp sp 0 0.65 ac 0.5
Vsn sn 0 0.65 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
Cop outp 0 200f
Con outn 0 200f

.control
save xdut.xcore.xs1.spa xdut.xcore.xs1.sna xdut.xcore.xs1.spb xdut.xcore.xs1.snb xdut.xcore.xs1.sf xdut.xcore.xs2a.sp xdut.xcore.xs2a.sn xdut.xcore.xs2b.sp xdut.xcore.xs2b.sn xdut.xcore.xs3a.sp xdut.xcore.xs3a.sn xdut.xcore.xs3b.sp xdut.xcore.xs3b.sn xdut.xcore.xs3c.sp xdut.xcore.xs3c.sn xdut.xcore.xs3d.sp xdut.xcore.xs3d.sn xdut.vcp xdut.vcn vdd
dc Vratio 0 1 0.005
let top = v(vdd)[0]

* smallest tail drain-source voltage over the sweep
let tail = vecmin(v(xdut.xcore.xs1.spa))
let tail = min(tail, vecmin(v(xdut.xcore.xs1.sna)))
let tail = min(tail, vecmin(v(xdut.xcore.xs1.spb)))
let tail = min(tail, vecmin(v(xdut.xcore.xs1.snb)))
let tail = min(tail, vecmin(v(xdut.xcore.xs1.sf)))
let tail = min(tail, vecmin(v(xdut.xcore.xs2a.sp)))
let tail = min(tail, vecmin(v(xdut.xcore.xs2a.sn)))
let tail = min(tail, vecmin(v(xdut.xcore.xs2b.sp)))
let tail = min(tail, vecmin(v(xdut.xcore.xs2b.sn)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3a.sp)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3a.sn)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3b.sp)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3b.sn)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3c.sp)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3c.sn)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3d.sp)))
let tail = min(tail, vecmin(v(xdut.xcore.xs3d.sn)))
let tail_vds_mv = tail * 1000
echo "tail_vds_mv = $&tail_vds_mv"

* servo distance from its rails and vcn below vdd, at both pin ends
let last = length(v(xdut.vcp)) - 1
let vcp_low = v(xdut.vcp)[0]
let vcp_high = v(xdut.vcp)[last]
let vcp_margin_low_mv = min(vcp_low, top - vcp_low) * 1000
let vcp_margin_high_mv = min(vcp_high, top - vcp_high) * 1000
let vcn_margin_low_mv = (top - v(xdut.vcn)[0]) * 1000
let vcn_margin_high_mv = (top - v(xdut.vcn)[last]) * 1000
echo "vcp_margin_low_mv = $&vcp_margin_low_mv"
echo "vcp_margin_high_mv = $&vcp_margin_high_mv"
echo "vcn_margin_low_mv = $&vcn_margin_low_mv"
echo "vcn_margin_high_mv = $&vcn_margin_high_mv"
.endc
.end
