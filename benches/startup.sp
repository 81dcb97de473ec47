Bias start-up from an enable edge and from a supply ramp
.include $ROOT/cells/vga_bias.spice
.include $ROOT/cells/vga_ctrl.spice
.include $ROOT/cells/vga_dcoc.spice
.include $ROOT/cells/vga_core.spice
.include $ROOT/cells/vga_top.spice

* enable edge with the supply on
Vdd1 vdd1 0 {vdd}
Ven1 en1_src 0 PULSE(0 {vdd} 100n 200p 200p 10u 20u)
Ren1 en1_src en1 50
Vctl1 vctrl1 0 {0.5*vdd/1.2}
Vfast1 fast1 0 0
Vsp1 sp1 0 0.65
Vsn1 sn1 0 0.65
Rsp1 sp1 inp1 50
Rsn1 sn1 inn1 50
X1 inp1 inn1 outp1 outn1 vctrl1 en1 fast1 ok1 vdd1 0 vga_top
Cop1 outp1 0 200f
Con1 outn1 0 200f

* supply ramp with en tied high, full supply at 600 ns
Vdd2 vdd2 0 PWL(0 0 100n 0 600n {vdd})
Vctl2 vctrl2 0 {0.5*vdd/1.2}
Vfast2 fast2 0 0
Vsp2 sp2 0 0.65
Vsn2 sn2 0 0.65
Rsp2 sp2 inp2 50
Rsn2 sn2 inn2 50
X2 inp2 inn2 outp2 outn2 vctrl2 vdd2 fast2 ok2 vdd2 0 vga_top
Cop2 outp2 0 200f
Con2 outn2 0 200f

* Both copies start powered down, where only leakage defines some nodes. That operating point
* failed at ss_cold under KLU, the configurations' solver, and converges under Sparse.
.option sparse

.control
set wr_singlescale
set wr_vecnames
save x1.xopen.nbias x1.xopen.pbias x2.xopen.nbias x2.xopen.pbias ok1 ok2 vdd2
* The record runs 1.4 us past the ramp's end, longer than the 1 us limit, and steps of 2 ns
* resolve the 5% band well inside it.
tran 2n 2u 0 2n
let nbias_edge = v(x1.xopen.nbias)
let nbias_ramp = v(x2.xopen.nbias)
let pbias_edge = v(x1.xopen.pbias)
let pbias_ramp = v(x2.xopen.pbias)
let ok_edge = v(ok1)
let ok_ramp = v(ok2)
wrdata startup.dat nbias_edge nbias_ramp pbias_edge pbias_ramp ok_edge ok_ramp
.endc
.end
