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
save xdut.xcore.xs1.spa xdut.xcore.xs1.sna xdut.xcore.xs1.spb xdut.xcore.xs1.snb xdut.xcore.xs1.sf xdut.xcore.xs2a.sp xdut.xcore.xs2a.sn xdut.xcore.xs2b.sp xdut.xcore.xs2b.sn xdut.xcore.xs3a.sp xdut.xcore.xs3a.sn xdut.xcore.xs3b.sp xdut.xcore.xs3b.sn xdut.xcore.xs3c.sp xdut.xcore.xs3c.sn xdut.xcore.xs3d.sp xdut.xcore.xs3d.sn xdut.vcp xdut.vcn vdd outp outn ratio
save @n.xdut.xcore.xs1.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xs1.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xs1.xm7t.nsg13_lv_pmos[ids] @n.xdut.xcore.xs1.xm8t.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xs1.xm3a.nsg13_lv_nmos[ids] @n.xdut.xcore.xs1.xm4a.nsg13_lv_nmos[ids] @n.xdut.xcore.xs1.xm3b.nsg13_lv_nmos[ids] @n.xdut.xcore.xs1.xm4b.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xs2a.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xs2a.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xs2a.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xs2a.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xs2b.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xs2b.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xs2b.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xs2b.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xs3a.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3a.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3a.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xs3a.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xs3b.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3b.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3b.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xs3b.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xs3c.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3c.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3c.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xs3c.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xs3d.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3d.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xs3d.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xs3d.xm4.nsg13_lv_nmos[ids]
* A step just under 1/240 puts 0.1 and 0.9 V (scaled) on the grid and keeps the end at vdd.
dc Vratio 0 1 0.004166666666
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

* control range 0.1 to 0.9 V, scaled with the supply
let npts = length(v(ratio))
let ratio_low = 0.1 / 1.2 - 1e-6
let ratio_high = 0.9 / 1.2 + 1e-6
let range_start = -1
let range_end = -1
let k = 0
while k < npts
  if v(ratio)[k] ge ratio_low and range_start < 0
    let range_start = k
  end
  if v(ratio)[k] le ratio_high
    let range_end = k
  end
  let k = k + 1
end
echo "headroom: control range at sweep points $&range_start to $&range_end"

* load current against tail current, every cell
* PSP gives ids positive for both types in normal operation, so a reversed load lowers the share.
let load_s1 = @n.xdut.xcore.xs1.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs1.xm8.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs1.xm7t.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs1.xm8t.nsg13_lv_pmos[ids]
let tail_s1 = @n.xdut.xcore.xs1.xm3a.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs1.xm4a.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs1.xm3b.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs1.xm4b.nsg13_lv_nmos[ids]
let load_s2a = @n.xdut.xcore.xs2a.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs2a.xm8.nsg13_lv_pmos[ids]
let tail_s2a = @n.xdut.xcore.xs2a.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs2a.xm4.nsg13_lv_nmos[ids]
let load_s2b = @n.xdut.xcore.xs2b.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs2b.xm8.nsg13_lv_pmos[ids]
let tail_s2b = @n.xdut.xcore.xs2b.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs2b.xm4.nsg13_lv_nmos[ids]
let load_s3a = @n.xdut.xcore.xs3a.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs3a.xm8.nsg13_lv_pmos[ids]
let tail_s3a = @n.xdut.xcore.xs3a.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs3a.xm4.nsg13_lv_nmos[ids]
let load_s3b = @n.xdut.xcore.xs3b.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs3b.xm8.nsg13_lv_pmos[ids]
let tail_s3b = @n.xdut.xcore.xs3b.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs3b.xm4.nsg13_lv_nmos[ids]
let load_s3c = @n.xdut.xcore.xs3c.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs3c.xm8.nsg13_lv_pmos[ids]
let tail_s3c = @n.xdut.xcore.xs3c.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs3c.xm4.nsg13_lv_nmos[ids]
let load_s3d = @n.xdut.xcore.xs3d.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xs3d.xm8.nsg13_lv_pmos[ids]
let tail_s3d = @n.xdut.xcore.xs3d.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xs3d.xm4.nsg13_lv_nmos[ids]
let share_s1 = 100 * load_s1 / tail_s1
let balance_s1 = vecmin(share_s1[$&range_start,$&range_end])
let share_s2a = 100 * load_s2a / tail_s2a
let balance_s2a = vecmin(share_s2a[$&range_start,$&range_end])
let share_s2b = 100 * load_s2b / tail_s2b
let balance_s2b = vecmin(share_s2b[$&range_start,$&range_end])
let share_s3a = 100 * load_s3a / tail_s3a
let balance_s3a = vecmin(share_s3a[$&range_start,$&range_end])
let share_s3b = 100 * load_s3b / tail_s3b
let balance_s3b = vecmin(share_s3b[$&range_start,$&range_end])
let share_s3c = 100 * load_s3c / tail_s3c
let balance_s3c = vecmin(share_s3c[$&range_start,$&range_end])
let share_s3d = 100 * load_s3d / tail_s3d
let balance_s3d = vecmin(share_s3d[$&range_start,$&range_end])
let balance_s2 = min(balance_s2a, balance_s2b)
let balance_s3 = min(min(balance_s3a, balance_s3b), min(balance_s3c, balance_s3d))
let balance_pct = min(balance_s1, min(balance_s2, balance_s3))
echo "balance_s1_pct = $&balance_s1"
echo "balance_s2_pct = $&balance_s2"
echo "balance_s3_pct = $&balance_s3"
echo "balance_pct = $&balance_pct"

* output common-mode move
let out_cm = (v(outp) + v(outn)) / 2
let cm_range = out_cm[$&range_start,$&range_end]
let cm_move_mv = (vecmax(cm_range) - vecmin(cm_range)) * 1000
echo "cm_move_mv = $&cm_move_mv"

* servo margins over the control range
let vcp_range = v(xdut.vcp)[$&range_start,$&range_end]
let vcn_range = v(xdut.vcn)[$&range_start,$&range_end]
let vcp_margin_mv = min(vecmin(vcp_range), top - vecmax(vcp_range)) * 1000
let vcn_margin_mv = (top - vecmax(vcn_range)) * 1000
echo "vcp_margin_mv = $&vcp_margin_mv"
echo "vcn_margin_mv = $&vcn_margin_mv"
.endc
.end
