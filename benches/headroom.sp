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
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

* load and tail sense copies
* The drawn core's devices are renumbered in its extraction, so each load and tail current is
* read from a copy of the device and its enable switch at the same gate and drain voltages,
* which carries the same DC current.
Bsvcp svcp 0 V = v(xdut.vcp)
Bstrim strim 0 V = v(xdut.trim)
Bsnb snbias 0 V = v(xdut.xopen.nbias)
Bs1p ds1p 0 V = v(xdut.xopen.xcore.s1p)
Bs1n ds1n 0 V = v(xdut.xopen.xcore.s1n)
Bs2p ds2p 0 V = v(xdut.xopen.xcore.s2p)
Bs2n ds2n 0 V = v(xdut.xopen.xcore.s2n)
Bs3p ds3p 0 V = v(outp)
Bs3n ds3n 0 V = v(outn)
Vl1p ds1p l1p 0
Vl1n ds1n l1n 0
Vt1p ds1p t1p 0
Vt1n ds1n t1n 0
Vl2p ds2p l2p 0
Vl2n ds2n l2n 0
Vl3p ds3p l3p 0
Vl3n ds3n l3n 0
XSL1P l1p svcp sl1p vdd sg13_lv_pmos w=28.8u l=0.5u ng=6
XSL1PS sl1p 0 vdd vdd sg13_lv_pmos w=43.2u l=0.13u ng=9
XSL1N l1n svcp sl1n vdd sg13_lv_pmos w=28.8u l=0.5u ng=6
XSL1NS sl1n 0 vdd vdd sg13_lv_pmos w=43.2u l=0.13u ng=9
XST1P t1p strim st1p vdd sg13_lv_pmos w=19.2u l=0.5u ng=4
XST1PS st1p 0 vdd vdd sg13_lv_pmos w=28.8u l=0.13u ng=6
XST1N t1n strim st1n vdd sg13_lv_pmos w=19.2u l=0.5u ng=4
XST1NS st1n 0 vdd vdd sg13_lv_pmos w=28.8u l=0.13u ng=6
XSL2P l2p svcp sl2p vdd sg13_lv_pmos w=24u l=0.5u ng=4
XSL2PS sl2p 0 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
XSL2N l2n svcp sl2n vdd sg13_lv_pmos w=24u l=0.5u ng=4
XSL2NS sl2n 0 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
XSL3P l3p svcp sl3p vdd sg13_lv_pmos w=24u l=0.5u ng=4
XSL3PS sl3p 0 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
XSL3N l3n svcp sl3n vdd sg13_lv_pmos w=24u l=0.5u ng=4
XSL3NS sl3n 0 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
Bts1pa dts1pa 0 V = v(xdut.xopen.xcore.xs1_spa)
Vts1pa dts1pa tts1pa 0
XTS1PAS tts1pa vdd itts1pa 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS1PA itts1pa snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts1na dts1na 0 V = v(xdut.xopen.xcore.xs1_sna)
Vts1na dts1na tts1na 0
XTS1NAS tts1na vdd itts1na 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS1NA itts1na snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts1pb dts1pb 0 V = v(xdut.xopen.xcore.xs1_spb)
Vts1pb dts1pb tts1pb 0
XTS1PBS tts1pb vdd itts1pb 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS1PB itts1pb snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts1nb dts1nb 0 V = v(xdut.xopen.xcore.xs1_snb)
Vts1nb dts1nb tts1nb 0
XTS1NBS tts1nb vdd itts1nb 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS1NB itts1nb snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts2ap dts2ap 0 V = v(xdut.xopen.xcore.xs2a_sp)
Vts2ap dts2ap tts2ap 0
XTS2APS tts2ap vdd itts2ap 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS2AP itts2ap snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts2an dts2an 0 V = v(xdut.xopen.xcore.xs2a_sn)
Vts2an dts2an tts2an 0
XTS2ANS tts2an vdd itts2an 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS2AN itts2an snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts2bp dts2bp 0 V = v(xdut.xopen.xcore.xs2b_sp)
Vts2bp dts2bp tts2bp 0
XTS2BPS tts2bp vdd itts2bp 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS2BP itts2bp snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts2bn dts2bn 0 V = v(xdut.xopen.xcore.xs2b_sn)
Vts2bn dts2bn tts2bn 0
XTS2BNS tts2bn vdd itts2bn 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS2BN itts2bn snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3ap dts3ap 0 V = v(xdut.xopen.xcore.xs3a_sp)
Vts3ap dts3ap tts3ap 0
XTS3APS tts3ap vdd itts3ap 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3AP itts3ap snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3an dts3an 0 V = v(xdut.xopen.xcore.xs3a_sn)
Vts3an dts3an tts3an 0
XTS3ANS tts3an vdd itts3an 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3AN itts3an snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3bp dts3bp 0 V = v(xdut.xopen.xcore.xs3b_sp)
Vts3bp dts3bp tts3bp 0
XTS3BPS tts3bp vdd itts3bp 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3BP itts3bp snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3bn dts3bn 0 V = v(xdut.xopen.xcore.xs3b_sn)
Vts3bn dts3bn tts3bn 0
XTS3BNS tts3bn vdd itts3bn 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3BN itts3bn snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3cp dts3cp 0 V = v(xdut.xopen.xcore.xs3c_sp)
Vts3cp dts3cp tts3cp 0
XTS3CPS tts3cp vdd itts3cp 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3CP itts3cp snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3cn dts3cn 0 V = v(xdut.xopen.xcore.xs3c_sn)
Vts3cn dts3cn tts3cn 0
XTS3CNS tts3cn vdd itts3cn 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3CN itts3cn snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3dp dts3dp 0 V = v(xdut.xopen.xcore.xs3d_sp)
Vts3dp dts3dp tts3dp 0
XTS3DPS tts3dp vdd itts3dp 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3DP itts3dp snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts3dn dts3dn 0 V = v(xdut.xopen.xcore.xs3d_sn)
Vts3dn dts3dn tts3dn 0
XTS3DNS tts3dn vdd itts3dn 0 sg13_lv_nmos w=66u l=0.13u ng=12
XTS3DN itts3dn snbias 0 0 sg13_lv_nmos w=110u l=1u ng=10
Bts1f dts1f 0 V = v(xdut.xopen.xcore.xs1_sf)
XTS1FS dts1f vdd itts1f 0 sg13_lv_nmos w=22u l=0.13u ng=2
XTS1F itts1f snbias 0 0 sg13_lv_nmos w=33u l=1u ng=3

.control
save xdut.xopen.xcore.xs1_spa xdut.xopen.xcore.xs1_sna xdut.xopen.xcore.xs1_spb xdut.xopen.xcore.xs1_snb xdut.xopen.xcore.xs1_sf xdut.xopen.xcore.xs2a_sp xdut.xopen.xcore.xs2a_sn xdut.xopen.xcore.xs2b_sp xdut.xopen.xcore.xs2b_sn xdut.xopen.xcore.xs3a_sp xdut.xopen.xcore.xs3a_sn xdut.xopen.xcore.xs3b_sp xdut.xopen.xcore.xs3b_sn xdut.xopen.xcore.xs3c_sp xdut.xopen.xcore.xs3c_sn xdut.xopen.xcore.xs3d_sp xdut.xopen.xcore.xs3d_sn xdut.vcp xdut.vcn vdd outp outn ratio
save itts1pa itts1na itts1pb itts1nb itts1f itts2ap itts2an itts2bp itts2bn itts3ap itts3an itts3bp itts3bn itts3cp itts3cn itts3dp itts3dn
save i(vl1p) i(vl1n) i(vt1p) i(vt1n) i(vl2p) i(vl2n) i(vl3p) i(vl3n) i(vts1pa) i(vts1na) i(vts1pb) i(vts1nb) i(vts2ap) i(vts2an) i(vts2bp) i(vts2bn) i(vts3ap) i(vts3an) i(vts3bp) i(vts3bn) i(vts3cp) i(vts3cn) i(vts3dp) i(vts3dn)
* A step just under 1/240 puts 0.1 and 0.9 V (scaled) on the grid and keeps the end at vdd.
dc Vratio 0 1 0.004166666666
let top = v(vdd)[0]

* smallest tail drain-source voltage over the sweep, inside each copy's enable switch
let tail = vecmin(v(itts1pa))
let tail = min(tail, vecmin(v(itts1na)))
let tail = min(tail, vecmin(v(itts1pb)))
let tail = min(tail, vecmin(v(itts1nb)))
let tail = min(tail, vecmin(v(itts1f)))
let tail = min(tail, vecmin(v(itts2ap)))
let tail = min(tail, vecmin(v(itts2an)))
let tail = min(tail, vecmin(v(itts2bp)))
let tail = min(tail, vecmin(v(itts2bn)))
let tail = min(tail, vecmin(v(itts3ap)))
let tail = min(tail, vecmin(v(itts3an)))
let tail = min(tail, vecmin(v(itts3bp)))
let tail = min(tail, vecmin(v(itts3bn)))
let tail = min(tail, vecmin(v(itts3cp)))
let tail = min(tail, vecmin(v(itts3cn)))
let tail = min(tail, vecmin(v(itts3dp)))
let tail = min(tail, vecmin(v(itts3dn)))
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
* Each source's current runs from its sense copy's drain into the drain voltage, so the copies'
* currents flow into the bench's zero-volt sources as negative branch currents for the PMOS.
let load_s1 = -(i(vl1p) + i(vl1n) + i(vt1p) + i(vt1n))
let tail_s1 = i(vts1pa) + i(vts1na) + i(vts1pb) + i(vts1nb)
let load_s2a = -(i(vl2p) + i(vl2n))
let tail_s2a = i(vts2ap) + i(vts2an)
let load_s2b = -(i(vl2p) + i(vl2n))
let tail_s2b = i(vts2bp) + i(vts2bn)
let load_s3a = -(i(vl3p) + i(vl3n))
let tail_s3a = i(vts3ap) + i(vts3an)
let load_s3b = -(i(vl3p) + i(vl3n))
let tail_s3b = i(vts3bp) + i(vts3bn)
let load_s3c = -(i(vl3p) + i(vl3n))
let tail_s3c = i(vts3cp) + i(vts3cn)
let load_s3d = -(i(vl3p) + i(vl3n))
let tail_s3d = i(vts3dp) + i(vts3dn)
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
