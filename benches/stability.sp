Loop gain of every feedback loop in the analog top
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* fast follows the supply through a 0 or 1 ratio
Vfsel fsel 0 0
Bfast fast 0 V = v(vdd) * v(fsel)
* vctrl follows the supply through a ratio, 0.75 is 0.9 V at 1.2 V
Vratio ratio 0 0.75
Bctl vctrl 0 V = v(vdd) * v(ratio)

* 50 ohm source and 200 fF sampler
Vsp sp 0 0.65
Vsn sn 0 0.65
Rsp sp inp 50
Rsn sn inn 50
Cop outp 0 200f
Con outn 0 200f

* blocks wired as in vga_top, with a probe in each loop
XBIAS en nbias pbias bias_ok vdd 0 vga_bias
XCTRL vctrl vcn vcn_rcv vcp vcp_rcv vcm en nbias pbias vdd 0 vga_ctrl
XDCOC outp outn fbp_drv fbn_drv cm_drv cm_rcv fast en nbias pbias vdd 0 vga_dcoc
XCORE inp inn outp outn fbp fbn vcn vcp vcm trim trim_rcv nbias pbias en vdd 0 vga_core

* servo probe
Vpservo vcp vcp_rcv DC 0 AC 0
Ipservo 0 vcp_rcv DC 0 AC 0

* vcn loop probe
Vpvcn vcn vcn_rcv DC 0 AC 0
Ipvcn 0 vcn_rcv DC 0 AC 0

* S1 common-mode probe
Vptrim trim trim_rcv DC 0 AC 0
Iptrim 0 trim_rcv DC 0 AC 0

* offset-loop common-mode probe
Vpcm cm_drv cm_rcv DC 0 AC 0
Ipcm 0 cm_rcv DC 0 AC 0

* offset-loop differential probe, driven in antiphase on the two sides
Vpfbp fbp_drv fbp DC 0 AC 0
Vpfbn fbn_drv fbn DC 0 AC 0
Ipfbp 0 fbp DC 0 AC 0
Ipfbn 0 fbn DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
save vcn vcn_rcv vpvcn#branch vcp vcp_rcv trim trim_rcv vptrim#branch cm_drv cm_rcv fbp_drv fbn_drv fbp fbn vpservo#branch vpcm#branch vpfbp#branch

* servo loop at both ends of the control range, voltage then current injection
foreach level 0 1
  set tag = high
  if $level = 0
    alter Vratio dc = 0.0833
    set tag = low
  end
  alter @vpservo[acmag] = 1
  ac dec 20 10 10g
  let v_drv = v(vcp)
  let v_rcv = v(vcp_rcv)
  wrdata loop_servo_{$tag}_v.dat v_drv v_rcv
  destroy
  alter @vpservo[acmag] = 0
  alter @ipservo[acmag] = 1
  ac dec 20 10 10g
  let i_probe = i(vpservo)
  wrdata loop_servo_{$tag}_i.dat i_probe
  destroy
  alter @ipservo[acmag] = 0
  alter Vratio dc = 0.75
end

* vcn loop at the bottom and middle of the control range, where the replica load conducts
foreach level 0 1
  set tag = low
  alter Vratio dc = 0.0833
  if $level = 1
    alter Vratio dc = 0.4167
    set tag = mid
  end
  alter @vpvcn[acmag] = 1
  ac dec 20 10 10g
  let v_drv = v(vcn)
  let v_rcv = v(vcn_rcv)
  wrdata loop_vcn_{$tag}_v.dat v_drv v_rcv
  destroy
  alter @vpvcn[acmag] = 0
  alter @ipvcn[acmag] = 1
  ac dec 20 10 10g
  let i_probe = i(vpvcn)
  wrdata loop_vcn_{$tag}_i.dat i_probe
  destroy
  alter @ipvcn[acmag] = 0
end
alter Vratio dc = 0.75

* S1 common-mode loop at both ends of the control range
foreach level 0 1
  set tag = high
  if $level = 0
    alter Vratio dc = 0.0833
    set tag = low
  end
  alter @vptrim[acmag] = 1
  ac dec 20 10 10g
  let v_drv = v(trim)
  let v_rcv = v(trim_rcv)
  wrdata loop_trim_{$tag}_v.dat v_drv v_rcv
  destroy
  alter @vptrim[acmag] = 0
  alter @iptrim[acmag] = 1
  ac dec 20 10 10g
  let i_probe = i(vptrim)
  wrdata loop_trim_{$tag}_i.dat i_probe
  destroy
  alter @iptrim[acmag] = 0
  alter Vratio dc = 0.75
end

* offset loop in both modes
foreach mode 0 1
  set tag = released
  if $mode = 1
    alter Vfsel dc = 1
    set tag = fast
  end

  * common-mode loop
  alter @vpcm[acmag] = 1
  ac dec 20 10 10g
  let v_drv = v(cm_drv)
  let v_rcv = v(cm_rcv)
  wrdata loop_cm_{$tag}_v.dat v_drv v_rcv
  destroy
  alter @vpcm[acmag] = 0
  alter @ipcm[acmag] = 1
  ac dec 20 10 10g
  let i_probe = i(vpcm)
  wrdata loop_cm_{$tag}_i.dat i_probe
  destroy
  alter @ipcm[acmag] = 0

  * differential loop, half a volt and one ampere a side in antiphase
  alter @vpfbp[acmag] = 0.5
  alter @vpfbn[acmag] = 0.5
  alter @vpfbn[acphase] = 180
  ac dec 20 10 10g
  let v_drv = v(fbp_drv) - v(fbn_drv)
  let v_rcv = v(fbp) - v(fbn)
  wrdata loop_offset_{$tag}_v.dat v_drv v_rcv
  destroy
  alter @vpfbp[acmag] = 0
  alter @vpfbn[acmag] = 0
  alter @ipfbp[acmag] = 1
  alter @ipfbn[acmag] = 1
  alter @ipfbn[acphase] = 180
  ac dec 20 10 10g
  let i_probe = i(vpfbp)
  wrdata loop_offset_{$tag}_i.dat i_probe
  destroy
  alter @ipfbp[acmag] = 0
  alter @ipfbn[acmag] = 0
end
.endc
.end
