* Analog top
* Every loop that closes between or inside the blocks is closed here, from each driver to its
* receiver. The stability bench instantiates vga_top_open with a probe in each pair instead.
.subckt vga_top inp inn outp outn vctrl en fast bias_ok vdd vss
XOPEN inp inn outp outn vctrl en fast bias_ok vcn vcn vcp vcp gpass gpass d2 d2 trim trim
+ cmfb cmfb fbp fbp fbn fbn vdd vss vga_top_open
.ends vga_top

* Analog top with its loops open
.subckt vga_top_open inp inn outp outn vctrl en fast bias_ok vcn vcn_rcv vcp vcp_rcv
+ gpass gpass_rcv d2 d2_rcv trim trim_rcv cmfb cmfb_rcv fbp fbp_rcv fbn fbn_rcv vdd vss

* bias and control
XBIAS en nbias pbias bias_ok vdd vss vga_bias
XCTRL vctrl vcn vcn_rcv vcp vcp_rcv gpass gpass_rcv d2 d2_rcv vcm en nbias pbias vdd vss vga_ctrl

* offset loop around the cascade
XDCOC outp outn fbp fbn cmfb cmfb_rcv fast en nbias pbias vdd vss vga_dcoc

* gain cascade
XCORE inp inn outp outn fbp_rcv fbn_rcv vcn vcp vcm trim trim_rcv nbias pbias en vdd vss vga_core

* estimated wire loads from the floorplan
* Metal3 at 0.16 fF/um between blocks (doc/notes/vga_top-floorplan.md). They stand until the
* analog top is drawn.
* generator to the core's left end, 50 um each
CWVCN vcn vss 8f
CWVCP vcp vss 8f
* generator to the core's feedback-pair pin, 60 um
CWVCM vcm vss 10f
* bias to the core, the generator and across to the offset loop, 390 um
CWNB nbias vss 62f
* bias to the core, the generator and the offset loop, 425 um
CWPB pbias vss 68f
* core outputs up to the offset loop's inputs, 60 um a side
CWOP outp vss 10f
CWON outn vss 10f
* offset loop back to S1's feedback pair, 280 um a side
CWFP fbp vss 45f
CWFN fbn vss 45f
* en from its pin to all four blocks, 450 um
CWEN en vss 72f
.ends vga_top_open
