* Unit-cell cascade

* unit cell
.subckt vga_cell inp inn outp outn vcn vcp nbias en enb vddn vdd vss

* input pair, inp drives outn
* 5 uA/um at L=0.35u: gm/ID near 14, so R_S degenerates gm to about 1 mS
XM1 outn inp sp vss sg13_lv_nmos w=22u l=0.35u ng=4
XM2 outp inn sn vss sg13_lv_nmos w=22u l=0.35u ng=4

* split tails
* 1 uA/um at L=1u mirrors nbias, VDS,sat near 130 mV, and holds 110 uA against the input common mode
XM3 tp nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
XM4 tn nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
* tail enable switches at the tails' drains, so the tail current does not depend on their drop
* 66u/0.13u drops about 1.7 mV at 110 uA at ss_cold
XM3S sp en tp vss sg13_lv_nmos w=66u l=0.13u ng=12
XM4S sn en tn vss sg13_lv_nmos w=66u l=0.13u ng=12

* degeneration
* 400 ohm sets (gm + gmb) R_S/2 near 0.4. 1.2 pF, drawn 26u wide to fit the cell and 30.5u long,
* puts the zero near 330 MHz. That wins back the bandwidth at maximum gain that S1's lighter
* degeneration costs, and peaks the response by up to 1.3 dB at the low-gain end.
XRS sp sn vss rppd w=2u l=2.84u b=0
XCS sp sn cap_cmim w=26u l=30.5u

* output common-mode resistors behind their enable switches
* 14 kohm carries about 29 uA at tt, so the tail still feeds the NMOS loads at ss_cold
XRLP rlp outp vss rppd w=1u l=54.2u b=0
XRLN rln outn vss rppd w=1u l=54.2u b=0
* 10u/0.13u drops 6 to 8 mV at the R_L current
XSLP rlp enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XSLN rln enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* differential load in two halves
* 2 x 2.35 kohm, so R_par is 2 kohm per side with R_L; the tap is the output common mode
XRDP outp cm vss rppd w=1u l=8.9u b=0
XRDN cm outn vss rppd w=1u l=8.9u b=0

* NMOS follower loads on the switched rail
* 0.45 uA/um at L=0.26u at the largest load current keeps them near weak inversion
XM5 vddn vcn outp vss sg13_lv_nmos w=48u l=0.26u ng=8
XM6 vddn vcn outn vss sg13_lv_nmos w=48u l=0.26u ng=8

* PMOS current-source loads
* up to 133 uA at ff_hot: 24u at L=0.5u keeps VSD - VDSAT above 50 mV there
XM7 outp vcp lsp vdd sg13_lv_pmos w=24u l=0.5u ng=4
XM8 outn vcp lsn vdd sg13_lv_pmos w=24u l=0.5u ng=4
* load enable switches at the loads' sources, repeated in the replica half-cell
* 36u/0.13u drops about 6 mV at 133 uA at ff_hot
XM7S lsp enb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
XM8S lsn enb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6

* neutralisation
* 5.5u squares, the largest of a sweep from 4u on the extracted core (make capacitor-sweep), raised
* the bandwidth at maximum gain with 400 ohm and 26u degeneration squares from 309 to 328 MHz at
* ss_cold. Peaking there fell from 1.65 to 1.55 dB at vctrl 0.1 V and rose from 0.38 to 0.46 dB at 0.5 V
XCNP outn inn cap_cmim w=5.5u l=5.5u
XCNN outp inp cap_cmim w=5.5u l=5.5u
.ends vga_cell

* offset-cancelling first stage with its own common-mode loop
.subckt vga_cell_os inp inn outp outn fbp fbn vcn vcp vcm trim trim_rcv nbias pbias en enb vddn vdd vss

* first unit half, input pair, inp drives outn
XM1A outn inp spa vss sg13_lv_nmos w=22u l=0.35u ng=4
XM2A outp inn sna vss sg13_lv_nmos w=22u l=0.35u ng=4

* split tails
XM3A tpa nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
XM4A tna nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
* tail enable switches, as in the unit cell
XM3AS spa en tpa vss sg13_lv_nmos w=66u l=0.13u ng=12
XM4AS sna en tna vss sg13_lv_nmos w=66u l=0.13u ng=12

* degeneration
* 200 ohm sets (gm + gmb) R_S/2 near 0.18 and raises S1's gain by about 1 dB, which makes up what
* the pairs' moderate inversion costs all three stages with fast resistors at 1.08 V. S1's output
* at the low-gain end is limited by its tail current, so its compression there stays where it was.
XRSA spa sna vss rppd w=2u l=1.3u b=0
XCSA spa sna cap_cmim w=26u l=30.5u

* output common-mode resistors behind their enable switches
XRLPA rlpa outp vss rppd w=1u l=54.2u b=0
XRLNA rlna outn vss rppd w=1u l=54.2u b=0
XSLPA rlpa enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XSLNA rlna enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* differential load in two halves, tap sensed by the common-mode servo
XRDPA outp cm vss rppd w=1u l=8.9u b=0
XRDNA cm outn vss rppd w=1u l=8.9u b=0

* NMOS follower loads
XM5A vddn vcn outp vss sg13_lv_nmos w=48u l=0.26u ng=8
XM6A vddn vcn outn vss sg13_lv_nmos w=48u l=0.26u ng=8

* neutralisation, sized as in vga_cell
XCNPA outn inn cap_cmim w=5.5u l=5.5u
XCNNA outp inp cap_cmim w=5.5u l=5.5u

* second unit half, sized as the first
XM1B outn inp spb vss sg13_lv_nmos w=22u l=0.35u ng=4
XM2B outp inn snb vss sg13_lv_nmos w=22u l=0.35u ng=4

* split tails
XM3B tpb nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
XM4B tnb nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
* tail enable switches, as in the unit cell
XM3BS spb en tpb vss sg13_lv_nmos w=66u l=0.13u ng=12
XM4BS snb en tnb vss sg13_lv_nmos w=66u l=0.13u ng=12

* degeneration
XRSB spb snb vss rppd w=2u l=1.3u b=0
XCSB spb snb cap_cmim w=26u l=30.5u

* output common-mode resistors behind their enable switches
XRLPB rlpb outp vss rppd w=1u l=54.2u b=0
XRLNB rlnb outn vss rppd w=1u l=54.2u b=0
XSLPB rlpb enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XSLNB rlnb enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* differential load in two halves
XRDPB outp cm vss rppd w=1u l=8.9u b=0
XRDNB cm outn vss rppd w=1u l=8.9u b=0

* NMOS follower loads
XM5B vddn vcn outp vss sg13_lv_nmos w=48u l=0.26u ng=8
XM6B vddn vcn outn vss sg13_lv_nmos w=48u l=0.26u ng=8

* neutralisation, sized as in vga_cell
XCNPB outn inn cap_cmim w=5.5u l=5.5u
XCNNB outp inp cap_cmim w=5.5u l=5.5u

* main PMOS loads, one in each half
* together 60% of two units' 48u, so the trim below covers the common-mode drift in both directions
XM7A outp vcp lspa vdd sg13_lv_pmos w=14.4u l=0.5u ng=3
XM8A outn vcp lsna vdd sg13_lv_pmos w=14.4u l=0.5u ng=3
XM7B outp vcp lspb vdd sg13_lv_pmos w=14.4u l=0.5u ng=3
XM8B outn vcp lsnb vdd sg13_lv_pmos w=14.4u l=0.5u ng=3
* load enable switches at the unit cell's 1.5 um of switch per um of load
XM7AS lspa enb vdd vdd sg13_lv_pmos w=21.6u l=0.13u ng=4
XM8AS lsna enb vdd vdd sg13_lv_pmos w=21.6u l=0.13u ng=4
XM7BS lspb enb vdd vdd sg13_lv_pmos w=21.6u l=0.13u ng=4
XM8BS lsnb enb vdd vdd sg13_lv_pmos w=21.6u l=0.13u ng=4

* common-mode trim sources, one in each half
* together the other 40%, driven from zero to about twice its share by the servo
XM7TA outp trim_rcv ltpa vdd sg13_lv_pmos w=9.6u l=0.5u ng=2
XM8TA outn trim_rcv ltna vdd sg13_lv_pmos w=9.6u l=0.5u ng=2
XM7TB outp trim_rcv ltpb vdd sg13_lv_pmos w=9.6u l=0.5u ng=2
XM8TB outn trim_rcv ltnb vdd sg13_lv_pmos w=9.6u l=0.5u ng=2
* trim enable switches at the same density
XM7TAS ltpa enb vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=3
XM8TAS ltna enb vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=3
XM7TBS ltpb enb vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=3
XM8TBS ltnb enb vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=3

* common-mode servo, the R_D tap against vcm
* 1.5 uA a side; 64 um2 inputs hold sigma(Vos) near 0.5 mV, because every mV between S1's
* common mode and the replica's moves S1's NMOS-load current by about 3%
XMS1 sd cm ts vss sg13_lv_nmos w=16u l=4u ng=2
XMS2 trim vcm ts vss sg13_lv_nmos w=16u l=4u ng=2
* mirror near weak inversion, so its diode stays within 0.45 V of vdd and the inputs keep
* their drain-source voltage with vcm at 0.96 V
XMS3 sd sd vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMS4 trim sd vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* tail, 3 uA at nbias's 1 uA/um, behind its enable switch
* The loop's crossing follows its gain, which falls with the NMOS loads' conductance. At 4 uA it
* kept 45 degrees at maximum gain on the extracted core, and at 2 uA it settled too slowly at
* ss_cold in the middle of the control range.
XMS5 ts nbias tse vss sg13_lv_nmos w=3u l=1u
XMS6 tse en vss vss sg13_lv_nmos w=1u l=0.13u
* 1 pF to vcp makes the servo output the dominant pole and carries vcp's moves onto the trim, so the
* servo integrates only S1's own error and not the trim's travel from vdd at every wake-up
XCS1 trim vcp cap_cmim w=26u l=26u
* hold the trim off while disabled
XMS7 trim en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* offset feedback pair, fbp drives outp
* 1 uA/um at L=0.5u gives gm/ID near 21, so gm_fb is about a fifth of the stage's gm_eff
XM9 outp fbp sf vss sg13_lv_nmos w=17u l=0.5u ng=2
XM10 outn fbn sf vss sg13_lv_nmos w=17u l=0.5u ng=2

* feedback pair tail
* 33 uA at the tails' 1 uA/um, drawn in their 11 um fingers because narrower fingers carry about 11% less
XM11 tf nbias vss vss sg13_lv_nmos w=33u l=1u ng=3
* feedback tail enable switch near the tail switches' density, in the tail's 11 um fingers
XM11S sf en tf vss sg13_lv_nmos w=22u l=0.13u ng=2

* feedback pair sources
* 16.5 uA each at pbias's 0.5 uA/um, so the pair takes no DC current from the stage's loads
XM12 outp pbias fsp vdd sg13_lv_pmos w=33u l=1u ng=4
XM13 outn pbias fsn vdd sg13_lv_pmos w=33u l=1u ng=4
* feedback source enable switches, about 3 mV at 16.5 uA at ff_hot
XM12S fsp enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM13S fsn enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends vga_cell_os

* cascade
.subckt vga_core inp inn outp outn fbp fbn vcn vcp vcm trim trim_rcv nbias pbias en vdd vss

* enable inverter
* drives the R_L, load and rail switch gates (about 0.8 mm at 0.13u) and the clamps within 1.2 ns at ss_cold
XMIP enb en vdd vdd sg13_lv_pmos w=4u l=0.13u
XMIN enb en vss vss sg13_lv_nmos w=2u l=0.13u

* NMOS-load rail switch
* The clamped outputs put the full supply across the followers with vcn at vss, and each
* 48u/0.26u then leaks about 0.6 uA at ff_hot. 60u/0.13u drops about 15 mV at their 0.55 mA.
XSWN vddn enb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12

* first stage with the offset feedback pair
XS1 inp inn s1p s1n fbp fbn vcn vcp vcm trim trim_rcv nbias pbias en enb vddn vdd vss vga_cell_os

* second stage, two cells in parallel, placed between the S3 cells
XS2A s1p s1n s2p s2n vcn vcp nbias en enb vddn vdd vss vga_cell
XS2B s1p s1n s2p s2n vcn vcp nbias en enb vddn vdd vss vga_cell

* third stage, four cells in parallel to drive the sampler
XS3A s2p s2n outp outn vcn vcp nbias en enb vddn vdd vss vga_cell
XS3B s2p s2n outp outn vcn vcp nbias en enb vddn vdd vss vga_cell
XS3C s2p s2n outp outn vcn vcp nbias en enb vddn vdd vss vga_cell
XS3D s2p s2n outp outn vcn vcp nbias en enb vddn vdd vss vga_cell

* inter-stage clamps
* With en low the next pair's gates sit at vss, so no tail sees the supply.
XCL1P s1p enb vss vss sg13_lv_nmos w=1u l=0.13u
XCL1N s1n enb vss vss sg13_lv_nmos w=1u l=0.13u
XCL2P s2p enb vss vss sg13_lv_nmos w=1u l=0.13u
XCL2N s2n enb vss vss sg13_lv_nmos w=1u l=0.13u

.ends vga_core
