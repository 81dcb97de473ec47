Loop gain of every feedback loop in the analog top
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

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

* analog top with a probe in each loop
XTOP inp inn outp outn vctrl en fast bias_ok servo servo_rcv vcn vcn_rcv regulator regulator_rcv
+ converter converter_rcv trim trim_rcv cm cm_rcv fbp fbp_rcv fbn fbn_rcv vdd 0 vga_top_open
.include $ROOT/benches/nodesets_open.inc

* vcp servo probe
Vpservo servo servo_rcv DC 0 AC 0
Ipservo 0 servo_rcv DC 0 AC 0

* vcn loop probe
Vpvcn vcn vcn_rcv DC 0 AC 0
Ipvcn 0 vcn_rcv DC 0 AC 0

* I_T regulator probe, at the pass device's gate
Vpregulator regulator regulator_rcv DC 0 AC 0
Ipregulator 0 regulator_rcv DC 0 AC 0

* converter probe, at the feed's gate on d2
Vpconverter converter converter_rcv DC 0 AC 0
Ipconverter 0 converter_rcv DC 0 AC 0

* S1 common-mode probe
Vptrim trim trim_rcv DC 0 AC 0
Iptrim 0 trim_rcv DC 0 AC 0

* offset-loop common-mode probe
Vpcm cm cm_rcv DC 0 AC 0
Ipcm 0 cm_rcv DC 0 AC 0

* offset-loop differential probe, driven in antiphase on the two sides
Vpfbp fbp fbp_rcv DC 0 AC 0
Vpfbn fbn fbn_rcv DC 0 AC 0
Ipfbp 0 fbp_rcv DC 0 AC 0
Ipfbn 0 fbn_rcv DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
save servo servo_rcv vcn vcn_rcv regulator regulator_rcv converter converter_rcv trim trim_rcv
+ cm cm_rcv fbp fbp_rcv fbn fbn_rcv vpservo#branch vpvcn#branch vpregulator#branch
+ vpconverter#branch vptrim#branch vpcm#branch vpfbp#branch

* control levels 0.1, 0.5 and 0.9 V at 1.2 V, scaled with the supply
foreach index 0 1 2
  set level = low
  alter Vratio dc = 0.0833
  if $index = 1
    set level = mid
    alter Vratio dc = 0.4167
  end
  if $index = 2
    set level = high
    alter Vratio dc = 0.75
  end

  * generator loops and S1's common-mode loop, voltage then current injection
  foreach loop servo vcn regulator converter trim
    alter @vp{$loop}[acmag] = 1
    ac dec 20 10 10g
    let v_drv = v({$loop})
    let v_rcv = v({$loop}_rcv)
    wrdata loop_{$loop}_{$level}_v.dat v_drv v_rcv
    destroy
    alter @vp{$loop}[acmag] = 0
    alter @ip{$loop}[acmag] = 1
    ac dec 20 10 10g
    let i_probe = i(vp{$loop})
    wrdata loop_{$loop}_{$level}_i.dat i_probe
    destroy
    alter @ip{$loop}[acmag] = 0
  end

  * offset loop in both modes at both ends of the control range, where its gain is extreme
  if $index <> 1
    foreach fast_mode 0 1
      set mode = released
      if $fast_mode = 1
        set mode = fast
        alter Vfsel dc = 1
      end

      * common-mode loop
      alter @vpcm[acmag] = 1
      ac dec 20 10 10g
      let v_drv = v(cm)
      let v_rcv = v(cm_rcv)
      wrdata loop_cm_{$mode}_{$level}_v.dat v_drv v_rcv
      destroy
      alter @vpcm[acmag] = 0
      alter @ipcm[acmag] = 1
      ac dec 20 10 10g
      let i_probe = i(vpcm)
      wrdata loop_cm_{$mode}_{$level}_i.dat i_probe
      destroy
      alter @ipcm[acmag] = 0

      * differential loop, half a volt and one ampere a side in antiphase
      alter @vpfbp[acmag] = 0.5
      alter @vpfbn[acmag] = 0.5
      alter @vpfbn[acphase] = 180
      ac dec 20 10 10g
      let v_drv = v(fbp) - v(fbn)
      let v_rcv = v(fbp_rcv) - v(fbn_rcv)
      wrdata loop_offset_{$mode}_{$level}_v.dat v_drv v_rcv
      destroy
      alter @vpfbp[acmag] = 0
      alter @vpfbn[acmag] = 0
      alter @ipfbp[acmag] = 1
      alter @ipfbn[acmag] = 1
      alter @ipfbn[acphase] = 180
      ac dec 20 10 10g
      let i_probe = i(vpfbp)
      wrdata loop_offset_{$mode}_{$level}_i.dat i_probe
      destroy
      alter @ipfbp[acmag] = 0
      alter @ipfbn[acmag] = 0
    end
    alter Vfsel dc = 0
  end
end
.endc
.end
