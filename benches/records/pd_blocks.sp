Supply current of each analog block with the amplifier disabled
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice

* one supply source a block, the bench's ammeters
Vdd_bias vdd_bias 0 {vdd}
Vdd_ctrl vdd_ctrl 0 {vdd}
Vdd_dcoc vdd_dcoc 0 {vdd}
Vdd_core vdd_core 0 {vdd}

* en low and fast high, as the sequencer holds them, with real edges
Ven en_src 0 0
Ren en_src en 50
Vfast fast_src 0 {vdd}
Rfast fast_src fast 50
Vctl vctrl 0 {0.9*vdd/1.2}

* quiet input at the common mode through 50 ohm per side
Vsp sp 0 0.65
Vsn sn 0 0.65
Rsp sp inp 50
Rsn sn inn 50

* the blocks of vga_top_open with their loops closed and their own supplies
XBIAS en nbias pbias bias_ok vdd_bias 0 vga_bias
XCTRL vctrl vcn vcn vcp vcp gpass gpass d2 d2 vcm en nbias pbias vdd_ctrl 0 vga_ctrl
XDCOC outp outn fbp fbn cmfb cmfb fast en nbias pbias vdd_dcoc 0 vga_dcoc
XCORE inp inn outp outn fbp fbn vcn vcp vcm trim trim nbias pbias en vdd_core 0 vga_core
Cop outp 0 200f
Con outn 0 200f

.control
save i(Vdd_bias) i(Vdd_ctrl) i(Vdd_dcoc) i(Vdd_core)
tran 1n 300n 0 1n

* average each block's current over the last 100 ns
let total = 0
let missing = 0
foreach block bias ctrl dcoc core
  let average = 1
  meas tran average avg i(Vdd_$block) from=200n to=300n
  if average < 0.5
    let idd_ua = -average * 1e6
    let total = total + idd_ua
    echo "idd_{$block}_ua = $&idd_ua"
  else
    echo "pd_blocks: no supply current measured for vga_$block"
    let missing = missing + 1
  end
end
if missing = 0
  echo "idd_total_ua = $&total"
end
.endc
.end
