* Analog top
.subckt vga_top inp inn outp outn vctrl en fast bias_ok vdd vss

* bias and control
XBIAS en nbias pbias bias_ok vdd vss vga_bias
XCTRL vctrl vcn vcn vcp vcp vcm en nbias pbias vdd vss vga_ctrl

* offset loop around the cascade
XDCOC outp outn fbp fbn cmfb cmfb fast en nbias pbias vdd vss vga_dcoc

* gain cascade
XCORE inp inn outp outn fbp fbn vcn vcp vcm trim trim nbias pbias en vdd vss vga_core
.ends vga_top
