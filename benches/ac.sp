Frequency response at vctrl 0.1, 0.5 and 0.9 V, offset loop released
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

* sweep each level at 1.2 V, scaled with the supply
ac dec 40 1e4 1e10
let freq = real(frequency)
let mag_db_0p9 = db(v(outp) - v(outn))
alter Vratio dc = 0.41666667
ac dec 40 1e4 1e10
let mag_db_0p5 = db(v(outp) - v(outn))
alter Vratio dc = 0.083333333
ac dec 40 1e4 1e10
let mag_db_0p1 = db(v(outp) - v(outn))

* hand the responses to the band-edge search
setplot new
let frequency = ac1.freq
let mag_db_0p1 = ac3.mag_db_0p1
let mag_db_0p5 = ac2.mag_db_0p5
let mag_db_0p9 = ac1.mag_db_0p9
setscale frequency
wrdata ac.dat mag_db_0p1 mag_db_0p5 mag_db_0p9
.endc
.end
