Frequency response at maximum gain, offset loop released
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
Vsp sp 0 0.65 ac 0.5
Vsn sn 0 0.65 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top
Cop outp 0 200f
Con outn 0 200f

.control
set wr_singlescale
set wr_vecnames
save outp outn
ac dec 40 1e4 1e10

* hand the response to the band-edge search
let mag_db = db(v(outp) - v(outn))
let freq = real(frequency)
setplot new
let frequency = ac1.freq
let mag_db = ac1.mag_db
setscale frequency
wrdata ac.dat mag_db
.endc
.end
