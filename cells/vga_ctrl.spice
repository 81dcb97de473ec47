* Control-voltage generator
.subckt vga_ctrl vctrl vcn vcn_rcv vcp vcp_rcv gpass gpass_rcv d2 d2_rcv vcm en nbias pbias vdd vss

* enable inverter
* minimum logic devices, PMOS twice as wide
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* minimum logic device
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* supply divider, V_hi/4 = 3/16 vdd
* 50 kohm units keep the chain near 1.5 uA; the gates below draw no current
XRH1 vdd h1 vss rppd w=0.5u l=96u b=0
XRH2 h1 h2 vss rppd w=0.5u l=96u b=0
XRH3 h2 h3 vss rppd w=0.5u l=96u b=0
XRH4 h3 h4 vss rppd w=0.5u l=96u b=0
XRH5 h4 h5 vss rppd w=0.5u l=96u b=0
XRH6 h5 h6 vss rppd w=0.5u l=96u b=0
XRH7 h6 h7 vss rppd w=0.5u l=96u b=0
XRH8 h7 h8 vss rppd w=0.5u l=96u b=0
XRH9 h8 h9 vss rppd w=0.5u l=96u b=0
XRH10 h9 h10 vss rppd w=0.5u l=96u b=0
XRH11 h10 h11 vss rppd w=0.5u l=96u b=0
XRH12 h11 h12 vss rppd w=0.5u l=96u b=0
XRH13 h12 vha vss rppd w=0.5u l=96u b=0
XRH14 vha h14 vss rppd w=0.5u l=96u b=0
XRH15 h14 h15 vss rppd w=0.5u l=96u b=0
XRH16 h15 hsw vss rppd w=0.5u l=96u b=0
* switch resistance under 1% of a unit
XMSH hsw en vss vss sg13_lv_nmos w=4u l=0.13u

* control divider, vctrl/4 from the same units
XRC1 vctrl c1 vss rppd w=0.5u l=96u b=0
XRC2 c1 c2 vss rppd w=0.5u l=96u b=0
XRC3 c2 c3 vss rppd w=0.5u l=96u b=0
XRC4 c3 c4 vss rppd w=0.5u l=96u b=0
XRC5 c4 c5 vss rppd w=0.5u l=96u b=0
XRC6 c5 vca vss rppd w=0.5u l=96u b=0
XRC7 vca c7 vss rppd w=0.5u l=96u b=0
XRC8 c7 csw vss rppd w=0.5u l=96u b=0
* switch resistance under 1% of a unit
XMSC csw en vss vss sg13_lv_nmos w=4u l=0.13u

* tail current I_T = (V_hi/4) / R_T, proportional to vdd/R
* OTA tail switch, drops about 1 mV at 2 uA
XMST ttv enb vdd vdd sg13_lv_pmos w=4u l=0.13u
* OTA tail, 2 uA at pbias's 0.5 uA/um
XMTT tt pbias ttv vdd sg13_lv_pmos w=4u l=1u
* 0.25 uA/um at L=1u, near weak inversion at an input of 0.22 V
XMI1 m1t vha tt vdd sg13_lv_pmos w=4u l=1u
* matched to XMI1
XMI2 gpass xt tt vdd sg13_lv_pmos w=4u l=1u
* 0.5 uA/um at L=1u
XML1 m1t m1t vss vss sg13_lv_nmos w=2u l=1u
* matched to XML1
XML2 gpass m1t vss vss sg13_lv_nmos w=2u l=1u
* wide pass device keeps its gate low enough for the PMOS-input OTA
* Its gate is on gpass_rcv, so the I_T regulator can be broken at that pin.
XMPS pt gpass_rcv xt vss sg13_lv_nmos w=20u l=1u ng=2
* R_T sets I_T near 6.4 uA at tt
XRT xt vss vss rppd w=1u l=132u b=0
* 150 fF sets the OTA's dominant pole against the pass device's gate
XCT gpass vss cap_cmim w=10u l=10u
* L=6u at the tails' density, four 6 um fingers, two for each tail
XMPT pt pt vdd vdd sg13_lv_pmos w=24u l=6u ng=4
* 72 um2 holds the split of I_T to 2% of I_b
XMTA sa pt vdd vdd sg13_lv_pmos w=12u l=6u ng=2
* matched to XMTA
XMTB sb pt vdd vdd sg13_lv_pmos w=12u l=6u ng=2

* degenerated pair, vctrl side gives I_a, V_hi side gives I_b
* 0.08 uA/um at L=1u at the knee, near weak inversion; 10u fingers stay inside the model's range
XMPA da vca sa vdd sg13_lv_pmos w=40u l=1u ng=4
* matched to XMPA
XMPB db vha sb vdd sg13_lv_pmos w=40u l=1u ng=4
* R_deg sets m = 2 (V_hi - vctrl)/(4 R_deg I_T)
XRDG sa sb vss rppd w=0.5u l=185u b=0

* pair mirrors, two fingers in eight to the converter
* W/L of 4 keeps the diode above 4 phi_t at ff_hot and below the pair's drain limit at ss_cold
XMNA da da vss vss sg13_lv_nmos w=48u l=12u ng=8
* matched to XMNA
XMNB db db vss vss sg13_lv_nmos w=48u l=12u ng=8
* two fingers of XMNA, 144 um2 for about 1% of I_b at the knee
XMSA ga da vss vss sg13_lv_nmos w=12u l=12u ng=2
* two fingers of XMNB
XMSB gb db vss vss sg13_lv_nmos w=12u l=12u ng=2
* cascode near weak inversion at the sink current, so both sinks sit at the same drain voltage at the knee
XMCA d2 vcas ga vss sg13_lv_nmos w=10u l=0.5u ng=2
* matched to XMCA
XMCB g1 vcas gb vss sg13_lv_nmos w=10u l=0.5u ng=2

* cascode bias
* The bias is a stack of a sink copy and a cascode copy, so each sink's drain sits near its
* diode's gate at every corner. A single diode left the sinks up to 190 mV below the diodes
* at ss_cold and 60 mV above at ff_hot, which bent the law by up to 1 dB.
* bias switch, drops about 1 mV at 1 uA
XMVS vbs enb vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1 uA at pbias's 0.5 uA/um
XMVB vcas pbias vbs vdd sg13_lv_pmos w=2u l=1u
* copy of XMCA at about its density at the knee
XMVD vcas vcas vb vss sg13_lv_nmos w=10u l=0.5u ng=2
* copy of XMSA at about its density at the knee
XMVE vb vb vss vss sg13_lv_nmos w=12u l=12u ng=2

* exponential converter, I_out = I_0 (I_a - I_b)/I_b
* 0.022 uA/um at L=4u, weak inversion; 144 um2 for about 1% of I_b at the knee
XMP1 g1 g1 vdd vdd sg13_lv_pmos w=36u l=4u ng=4
* I_0/16 reference, sized as XMP1 so the pair ratio cancels
XMP3 g3 g3 vdd vdd sg13_lv_pmos w=36u l=4u ng=4
* I_b/4 into d2, which leaves I_a/4 - I_b/4 for P2; matched to XMP1
XMP1B d2 g1 vdd vdd sg13_lv_pmos w=36u l=4u ng=4
* 35 times XMP1's W/L, so vdd - V(aa) = n phi_t ln(35 I_b/(I_a - I_b)) stays above 50 mV
XMP2 d2 g1 aa vdd sg13_lv_pmos w=160u l=0.5u ng=16
* matched to XMP2
XMP4 outc g3 aa vdd sg13_lv_pmos w=160u l=0.5u ng=16
* feed of aa, in triode within 60 mV of vdd at the low-gain end
* Its gate is on d2_rcv, so the converter's d2 to aa loop can be broken at that pin.
XMPF aa d2_rcv vdd vdd sg13_lv_pmos w=4u l=1u
* top-of-range clamp
* Above V_hi the excess I_b/4 flows from d2 into aa here instead of charging d2 to vdd, so d2
* stays at its working level and aa stops about 0.35 V below vdd with P4 off. Leaving d2 to
* wind up cost 0.85 us after a step down from the top. L=1u keeps its leakage into d2 under 1 nA.
XMCL d2 d2 aa vss sg13_lv_nmos w=2u l=1u
* standing sink switch, drops about 1 mV
XMSXS sxs en vss vss sg13_lv_nmos w=0.5u l=0.13u
* 0.5 uA of standing feed keeps MPF conducting at the knee
XMSX aa nbias sxs vss sg13_lv_nmos w=1.5u l=2u
* 24 fF on d2 against coupling from the supply
XC2 d2 vdd cap_cmim w=4u l=4u
* Miller capacitor across the feed. Near the knee P2 and P4 carry almost nothing, so aa has no
* conductance and the d2-aa loop would be two integrators. The capacitor makes MPF a diode at aa.
XCM d2 aa cap_cmim w=8u l=8u
* reference sink switch, drops under 1 mV
XMS0S s0s en vss vss sg13_lv_nmos w=1u l=0.13u
* I_0/16, about 0.9 uA at tt, a little above phi_t/(16 R_par) for the loads' moderate inversion
XMS0 g3 nbias s0s vss sg13_lv_nmos w=2.8u l=4u ng=2

* output mirror to the replica load, gain of 8 to I_N/2
* low-voltage cascode input, so the diode and the sink see the same drain voltage
XMCN outc vcas no vss sg13_lv_nmos w=2u l=0.5u ng=2
* 0.45 uA/um at the largest current; L=2u halves outc's gate area to about 0.5 pF, because the
* gate's charge after a surge must drain through the diode's own current
XMNO no outc vss vss sg13_lv_nmos w=4u l=2u ng=2
* eight of XMNO; at V_hi at ff_hot the replica keeps about 230 nA of its leakage and of the
* standing copy's error
XMSO so outc vss vss sg13_lv_nmos w=32u l=2u ng=16
* eight of XMCN
XMCO s3 vcas so vss sg13_lv_nmos w=16u l=0.5u ng=8

* standing current through the output mirror
* At V_hi the converter's output is zero, so without it outc would sit near vss and a surge would
* drain on the diode's subthreshold current alone, which held vcn 160 mV high for 2 us at ss_cold.
* About 50 nA into outc sets the node's time constant near 0.3 us, and eight units into s3 take
* its mirrored copy back out, so the replica and the cells keep only the mirror's error of 8 to
* 15% of it, which stays positive and keeps the vcn loop in regulation at the top of the range.
* shared switch, so both sources see the same drop
XMSTS sts enb vdd vdd sg13_lv_pmos w=1u l=0.13u
* 52 nA at tt and 36 nA at ss_cold from pbias; 4.8 um2, long enough for a match of a few percent
XMSTO outc pbias sts vdd sg13_lv_pmos w=0.6u l=8u
* eight units of XMSTO into the replica load's source
XMSTC s3 pbias sts vdd sg13_lv_pmos w=4.8u l=8u ng=8

* replica NMOS load
* one half of 48u/0.26u, drain at vdd as in the cells. Its threshold mismatch scales every cell's
* load current, about 9% sigma at one eighth and 5% at one half.
* Every gate inside the block that vcn feeds back to is on vcn_rcv, so the vcn loop can be broken at that pin.
XMR3 vdd vcn_rcv s3 vss sg13_lv_nmos w=24u l=0.26u ng=4

* common-mode reference, V_CM = vdd - VGS(I_N,max/8) - 50 mV
* one eighth of a cell's load
XMRF vdd vdd rf vss sg13_lv_nmos w=6u l=0.26u
* drops the 50 mV margin at I_N,max/8
XRCM rf vcm vss rppd w=1u l=37u b=0
* reference sink switch, in XMS0S's ratio
XMSFS sfs en vss vss sg13_lv_nmos w=4.5u l=0.13u
* nine of XMS0's fingers give I_N/8 near vctrl = 0, so the reference tracks the converter at every corner
XMSF vcm nbias sfs vss sg13_lv_nmos w=12.6u l=4u ng=9

* replica half-cell, four sides of unit cells in parallel
* Whole sides rather than half of one, because their mismatch against the cells moves the cells'
* output common mode and NMOS-load current at the top of the range, where R_L alone sets it. One
* side's tail mismatch alone gave 0.15 dB of best-fit error in one cell at one sigma, shared by all
* three stages, and four sides halve it.
* R_L switch as in the cells
XSLRA rlr enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XSLRB rlr enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XSLRC rlr enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XSLRD rlr enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
* R_L as in the cells
XRLA rlr outr vss rppd w=1u l=54.2u b=0
XRLB rlr outr vss rppd w=1u l=54.2u b=0
XRLC rlr outr vss rppd w=1u l=54.2u b=0
XRLD rlr outr vss rppd w=1u l=54.2u b=0
* a cell's PMOS load
XMPRA outr vcp_rcv lsr vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMPRB outr vcp_rcv lsr vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMPRC outr vcp_rcv lsr vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMPRD outr vcp_rcv lsr vdd sg13_lv_pmos w=24u l=0.5u ng=4
* a cell's load enable switch, so the servo sets the cells' load currents with the same drop
XSPRA lsr enb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
XSPRB lsr enb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
XSPRC lsr enb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
XSPRD lsr enb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
* a cell's NMOS load
XMNRA vdd vcn_rcv outr vss sg13_lv_nmos w=48u l=0.26u ng=8
XMNRB vdd vcn_rcv outr vss sg13_lv_nmos w=48u l=0.26u ng=8
XMNRC vdd vcn_rcv outr vss sg13_lv_nmos w=48u l=0.26u ng=8
XMNRD vdd vcn_rcv outr vss sg13_lv_nmos w=48u l=0.26u ng=8
* input device as a diode, so the tail sees the cells' drain voltage
XMDRA outr outr tr vss sg13_lv_nmos w=22u l=0.35u ng=4
XMDRB outr outr tr vss sg13_lv_nmos w=22u l=0.35u ng=4
XMDRC outr outr tr vss sg13_lv_nmos w=22u l=0.35u ng=4
XMDRD outr outr tr vss sg13_lv_nmos w=22u l=0.35u ng=4
* a cell's tail
XMTRA ttr nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
XMTRB ttr nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
XMTRC ttr nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
XMTRD ttr nbias vss vss sg13_lv_nmos w=110u l=1u ng=10
* a cell's tail enable switch
XSTRA tr en ttr vss sg13_lv_nmos w=66u l=0.13u ng=12
XSTRB tr en ttr vss sg13_lv_nmos w=66u l=0.13u ng=12
XSTRC tr en ttr vss sg13_lv_nmos w=66u l=0.13u ng=12
XSTRD tr en ttr vss sg13_lv_nmos w=66u l=0.13u ng=12

* servo amplifier, outr against V_CM, drives vcp
* two stages, so vcp can sit below the inputs' common mode at the fast corner
* tail switch, drops under 2 mV at 8 uA
XMTPS tps en vss vss sg13_lv_nmos w=2u l=0.13u
* 8 uA at nbias's 1 uA/um
XMTP tp nbias tps vss sg13_lv_nmos w=8u l=1u
* 1 uA/um at L=4u, strong enough inversion that 8 uA slews the Miller capacitor at wake-up without raising gm;
* 16 um2 for an offset sigma near 1.4 mV
XMA1 ap vcm tp vss sg13_lv_nmos w=4u l=4u
* matched to XMA1
XMA2 oa outr tp vss sg13_lv_nmos w=4u l=4u
* XMAO's current per unit W/L at L=1.5u; 36 um2 adds about 1.5 mV of offset at the input
XMAL1 ap ap vdd vdd sg13_lv_pmos w=24u l=1.5u ng=4
* matched to XMAL1
XMAL2 oa ap vdd vdd sg13_lv_pmos w=24u l=1.5u ng=4
* output stage
* 24 uA, three times the first build's, keeps the output pole above the loop's crossing with
* about 2.8 pF of PMOS-load gates on vcp
XMAO vcp oa vdd vdd sg13_lv_pmos w=96u l=1u ng=12
* sink switch, drops under 3 mV at 24 uA
XMASS ass en vss vss sg13_lv_nmos w=4u l=0.13u
* 24 uA at nbias's 1 uA/um
XMAS vcp nbias ass vss sg13_lv_nmos w=24u l=1u ng=3
* Miller capacitor, about 5 pF, for 50 degrees with about 2.8 pF on vcp
XCA oa za cap_cmim w=60u l=60u
* nulling resistor, above 1/gm of the output stage for margin at both ends of the range
XRA za vcp vss rppd w=0.5u l=12u b=0

* vcn amplifier, s3 against outr
* tail switch, drops under 3 mV at 10 uA
XMTNS tns en vss vss sg13_lv_nmos w=2u l=0.13u
* 10 uA at nbias's 1 uA/um
XMTN tn nbias tns vss sg13_lv_nmos w=10u l=1u
* 0.63 uA/um at L=4u, the first build's W/L for slew at wake-up; 32 um2 for an offset sigma near 1 mV
XMB1 bp s3 tn vss sg13_lv_nmos w=8u l=4u
* matched to XMB1
XMB2 o1 outr tn vss sg13_lv_nmos w=8u l=4u
* 0.125 uA/um at L=1u; 40 um2 adds about 1 mV of offset at the input
XMBL1 bp bp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
* matched to XMBL1
XMBL2 o1 bp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
* output stage, reaches within 45 mV of vdd in triode
XMO2 vcn o1 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
* 8 uA at nbias's 1 uA/um
XMO3 vcn nbias vss vss sg13_lv_nmos w=8u l=1u
* Miller capacitor, about 1.2 pF
XCC o1 cz cap_cmim w=28u l=28u
* nulling resistor, above 1/gm of the output stage for margin at the low-gain end
XRZ cz vcn vss rppd w=0.5u l=36u b=0
* s3 carries almost no current near the knee, so vcn also drives it through a capacitor
XCF vcn_rcv s3 cap_cmim w=12u l=12u

* wake-up pull on g1 and g3
* The sinks alone take about 1 us to bring the 160 um gates down from vdd. Each sense device
* copies its diode, so its drain rises past the 0.17 uA sink once the gate is within about 50 mV of
* its level, and the pull then stops by itself.
* copy of XMP1
XMK1 k1 g1 vdd vdd sg13_lv_pmos w=36u l=4u ng=4
* copy of XMP3
XMK3 k3 g3 vdd vdd sg13_lv_pmos w=36u l=4u ng=4
* 0.17 uA at L=4u, the sense threshold
XMJ1 k1 nbias vss vss sg13_lv_nmos w=0.5u l=4u
* as XMJ1
XMJ3 k3 nbias vss vss sg13_lv_nmos w=0.5u l=4u

* invert the sense
* minimum logic device
XMQ1 q1 k1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* minimum logic device
XMQ3 q3 k3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* inverter sink switch
XMG1S g1s en vss vss sg13_lv_nmos w=0.5u l=0.13u
* 1 uA, so the pull stops before g1 passes its level
XMG1 q1 nbias g1s vss sg13_lv_nmos w=1u l=1u
* inverter sink switch
XMG3S g3s en vss vss sg13_lv_nmos w=0.5u l=0.13u
* as XMG1
XMG3 q3 nbias g3s vss sg13_lv_nmos w=1u l=1u

* pulls
* Two stacked 1u/2u switches each. One 1u/0.5u switch leaked 12 nA into g1 at ff_hot, which
* moved the knee down by about 40 mV.
XMW1 g1 q1 v1 vss sg13_lv_nmos w=1u l=2u
* lower half of the stack
XMV1 v1 q1 w1 vss sg13_lv_nmos w=1u l=2u
* as XMW1
XMW3 g3 q3 v3 vss sg13_lv_nmos w=1u l=2u
* as XMV1
XMV3 v3 q3 w3 vss sg13_lv_nmos w=1u l=2u
* 4 uA, five times g1's sink
XMX1 w1 nbias x1s vss sg13_lv_nmos w=4u l=1u
* pull switch
XMX1S x1s en vss vss sg13_lv_nmos w=1u l=0.13u
* 2 uA, so g3 settles after g1 and P4 conducts only once P2 holds d2
XMX3 w3 nbias x3s vss sg13_lv_nmos w=2u l=1u
* pull switch
XMX3S x3s en vss vss sg13_lv_nmos w=1u l=0.13u

* power-down pulls
* minimum pull, pass gate to vss
XMD1 gpass enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum pull, pair diode to vss
XMD2 da enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum pull, pair diode to vss
XMD3 db enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum pull, output mirror to vss
XMD4 outc enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum pull, cascode bias to vss
XMD5 vcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum pull, sense node to vss
XMD7 k1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum pull, sense node to vss
XMD8 k3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* twice the minimum for the cells' load gates on vcn
XMD6 vcn enb vss vss sg13_lv_nmos w=1u l=0.13u
* minimum pull, tail mirror to vdd
XMU1 pt en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* Two stacked 4u/0.2u pull-ups bring the converter gates back to vdd within a 10 ns en-low pulse,
* so the generator restarts from the state of a full power-down. A single 0.5u/0.5u pull left them
* near 0.78 V, and the restart then rang for 2 us. The stack leaks about 1.3 nA at ff_hot.
XMU2 g1 en u2 vdd sg13_lv_pmos w=4u l=0.2u
* upper half of the stack
XMU2B u2 en vdd vdd sg13_lv_pmos w=4u l=0.2u
* as XMU2
XMU8 g3 en u8 vdd sg13_lv_pmos w=4u l=0.2u
* upper half of the stack
XMU8B u8 en vdd vdd sg13_lv_pmos w=4u l=0.2u
* minimum pull, servo mirror to vdd
XMU4 ap en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum pull, servo first stage to vdd
XMU9 oa en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum pull, vcn amplifier mirror to vdd
XMU6 bp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* minimum pull, vcn amplifier first stage to vdd
XMU7 o1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* twice the minimum for the cells' load gates on vcp
XMU5 vcp en vdd vdd sg13_lv_pmos w=1u l=0.13u

* converter start point
* d2 is held at vss and aa at vdd, so at enable MPF is already on and P2 charges d2 to its level
* as soon as g1 comes down. Starting from d2 at vdd left vcn at its maximum-gain value for 0.9 us.
* Each pull is two stacked devices, so its leakage into d2 or aa stays under 2 nA at ff_hot. The
* 1u/0.13u pair empties d2 within a 10 ns en-low pulse and leaks about 0.3 nA.
XMD9 d2 enb d2s vss sg13_lv_nmos w=1u l=0.13u
* lower half of the stack
XMD10 d2s enb vss vss sg13_lv_nmos w=1u l=0.13u
* as XMD9
XMU10 aa en aas vdd sg13_lv_pmos w=0.5u l=0.5u
* upper half of the stack
XMU11 aas en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* estimated wire loads
* Metal2 at 0.18 fF/um inside the block (doc/notes/vga_top-floorplan.md). They stand until the
* generator is drawn.
* regulator output to the pass gate and XCT, 20 um
CWGP gpass vss 4f
* pass device source, R_T and XMI2's gate, 20 um
CWXT xt vss 4f
* converter node d2 across the feed, the clamp and the cascode, 30 um
CWD2 d2 vss 5f
* aa along the two 160 um source rows, 40 um
CWAA aa vss 7f
* converter gates g1 and g3, 40 and 30 um
CWG1 g1 vss 7f
CWG3 g3 vss 5f
* output mirror gate line, 30 um
CWOC outc vss 5f
* cascode bias line to four cascodes, 60 um
CWVC vcas vss 10f
* replica output across the four sides, 60 um
CWOR outr vss 10f
* replica load source s3, 20 um
CWS3 s3 vss 4f
* replica gate lines of vcn and vcp, 60 um each
CWNR vcn_rcv vss 10f
CWPR vcp_rcv vss 10f
* servo and vcn amplifier first-stage outputs, 20 um each
CWOA oa vss 4f
CWO1 o1 vss 4f
* nulling resistor nodes, 10 um each
CWZA za vss 2f
CWCZ cz vss 2f
.ends vga_ctrl
