Input-referred noise at maximum gain, offset loop released
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* supplies and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Vctl vctrl 0 {0.9*vdd/1.2}

* 50 ohm source and 200 fF sampler
* A single floating source drives the pair, because .noise refers to one input.
Vcm cm 0 0.65
Vsig sp cm dc 0 ac 1
Rsp sp inp 50
Rsn cm inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

* KLU, the configurations' solver, gives no noise figure, so this deck selects Sparse
.option sparse

.control
noise v(outp, outn) Vsig dec 20 1e6 1e8
setplot noise1

* pick the 10 MHz point, which the 20-a-decade grid holds exactly
let at_point = abs(frequency - 10e6) lt 1e4
let hits = mean(at_point) * length(at_point)
let irn = vecmax(at_point * inoise_spectrum)
if hits = 1 & irn > 0
  let irn_nv = irn * 1e9
  echo "irn_nv = $&irn_nv"
else
  echo "noise: no input-referred figure at 10 MHz"
end
.endc
.end
