Gain against control, whole analog top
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
Vsp sp 0 0.65 ac 0.5
Vsn sn 0 0.65 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
.include $ROOT/benches/nodesets.inc
Cop outp 0 200f
Con outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save outp outn

* sweep vctrl 0.1 to 0.9 V at 1.2 V, scaled with the supply
let points = 41
let control = vector(points) * 0.02 + 0.1
let gain = vector(points)
let k = 0
while k < points
  let ratio = control[k] / 1.2
  alter Vratio dc = $&ratio
  ac lin 1 50e6 50e6
  let gain[k] = db(v(outp) - v(outn))
  destroy
  let k = k + 1
end

* hand the table to the fit
setplot new
let vctrl = const.control
let gain_db = const.gain
setscale vctrl
wrdata gain.dat gain_db
.endc
.end
