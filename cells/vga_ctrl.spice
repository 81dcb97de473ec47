* Control-voltage generator
.subckt vga_ctrl vctrl vcn vcn_rcv vcp vcp_rcv vcm en nbias pbias vdd vss

* enable inverter
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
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
XMSC csw en vss vss sg13_lv_nmos w=4u l=0.13u

* tail current I_T = (V_hi/4) / R_T, proportional to vdd/R
* OTA tail, 2 uA at pbias's 0.5 uA/um
XMTT tt pbias vdd vdd sg13_lv_pmos w=4u l=1u
* 0.25 uA/um at L=1u, near weak inversion at an input of 0.22 V
XMI1 m1t vha tt vdd sg13_lv_pmos w=4u l=1u
XMI2 gpass xt tt vdd sg13_lv_pmos w=4u l=1u
XML1 m1t m1t vss vss sg13_lv_nmos w=2u l=1u
XML2 gpass m1t vss vss sg13_lv_nmos w=2u l=1u
* wide pass device keeps its gate low enough for the PMOS-input OTA
XMPS pt gpass xt vss sg13_lv_nmos w=20u l=1u ng=2
XRT xt vss vss rppd w=1u l=132u b=0
XCT gpass vss cap_cmim w=10u l=10u
* 1.6 uA/um at L=1u, two fingers feed the two tails
XMPT pt pt vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMTA sa pt vdd vdd sg13_lv_pmos w=2u l=1u
XMTB sb pt vdd vdd sg13_lv_pmos w=2u l=1u

* degenerated pair, vctrl side gives I_a, V_hi side gives I_b
* 0.08 uA/um at L=1u at the knee, near weak inversion; 10u fingers stay inside the model's range
XMPA da vca sa vdd sg13_lv_pmos w=40u l=1u ng=4
XMPB db vha sb vdd sg13_lv_pmos w=40u l=1u ng=4
* R_deg sets m = 2 (V_hi - vctrl)/(4 R_deg I_T)
XRDG sa sb vss rppd w=0.5u l=185u b=0

* pair mirrors, one finger in eight to the converter
* 0.1 uA/um at L=1u keeps the diodes near 0.2 V, below the pair's drain limit
XMNA da da vss vss sg13_lv_nmos w=40u l=1u ng=8
XMNB db db vss vss sg13_lv_nmos w=40u l=1u ng=8
XMSA ga da vss vss sg13_lv_nmos w=5u l=1u
XMSB gb db vss vss sg13_lv_nmos w=5u l=1u
* cascodes give both sinks the same drain voltage, so I_a/8 - I_b/8 is exact at the knee
XMCA d2 vcas ga vss sg13_lv_nmos w=5u l=0.5u
XMCB g1 vcas gb vss sg13_lv_nmos w=5u l=0.5u

* cascode bias, sinks at about the diodes' drain voltage
XMVB vcas pbias vdd vdd sg13_lv_pmos w=2u l=1u
XMVD vcas vcas vss vss sg13_lv_nmos w=1u l=2u

* exponential converter, I_out = I_0 (I_a - I_b)/I_b
* reference devices at 0.025 uA/um at L=1u, weak inversion
XMP1 g1 g1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMP3 g3 g3 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* I_b/8 into d2, which leaves I_a/8 - I_b/8 for P2
XMP1B d2 g1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* source-coupled devices about 17 times stronger, so vdd - V(aa) = phi_t ln(17 I_b/(I_a - I_b)) stays positive
XMP2 e2 g1 aa vdd sg13_lv_pmos w=160u l=0.5u ng=16
* diode in P2's drain, so the excess I_b/8 above V_hi cannot flow back through P2 into the output
XMK e2 e2 d2 vss sg13_lv_nmos w=4u l=0.5u
XMP4 outc g3 aa vdd sg13_lv_pmos w=160u l=0.5u ng=16
* feed of aa, in triode within 70 mV of vdd at the low-gain end
XMPF aa d2 vdd vdd sg13_lv_pmos w=4u l=1u
* 0.5 uA of standing feed keeps d2 a blocking diode drop below P2's drain near the knee
XMSX aa nbias vss vss sg13_lv_nmos w=1.5u l=2u
XC2 d2 vdd cap_cmim w=4u l=4u
* Miller capacitor across the feed. Near the knee P2 and P4 carry almost nothing, so aa has no
* conductance and the d2-aa loop would be two integrators. The capacitor makes MPF a diode at aa.
XCM d2 aa cap_cmim w=8u l=8u
* I_0/32, about 0.48 uA at tt, a little above phi_t/(32 R_par) for the loads' moderate inversion
XMS0 g3 nbias vss vss sg13_lv_nmos w=1.4u l=4u

* output mirror to the replica load, gain of 4 to I_N/8
* 0.4 uA/um at L=2u at the largest current; small long devices keep the hot leakage above V_hi near 10 nA
* low-voltage cascode input, so the diode and the sink see the same drain voltage
XMCN outc vcas no vss sg13_lv_nmos w=1u l=0.5u
XMNO no outc vss vss sg13_lv_nmos w=1u l=2u
XMSO so outc vss vss sg13_lv_nmos w=4u l=2u ng=4
XMCO s3 vcas so vss sg13_lv_nmos w=4u l=0.5u ng=4

* replica NMOS load, one eighth of 48u/0.26u, drain at vdd as in the cells
* Every gate inside the block that vcn feeds back to is on vcn_rcv, so the vcn loop can be broken at that pin.
XMR3 vdd vcn_rcv s3 vss sg13_lv_nmos w=6u l=0.26u

* common-mode reference, V_CM = vdd - VGS(I_N,max/8) - 50 mV
XMRF vdd vdd rf vss sg13_lv_nmos w=6u l=0.26u
XRCM rf vcm vss rppd w=1u l=37u b=0
* nine copies of the I_0/32 device give I_N/8 near vctrl = 0, so the reference tracks the converter at every corner
XMSF vcm nbias vss vss sg13_lv_nmos w=12.6u l=4u ng=9

* replica half-cell at one half, same finger widths as the cell
* R_L doubled behind a switch of half the width, so the switch drops what the cells' do
XSLR rlr enb vdd vdd sg13_lv_pmos w=5u l=0.13u
XRL1 rlr rl1 vss rppd w=1u l=54.2u b=0
XRL2 rl1 outr vss rppd w=1u l=54.2u b=0
XMPR outr vcp_rcv vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XMNR vdd vcn_rcv outr vss sg13_lv_nmos w=24u l=0.26u ng=4
* input device as a diode, so the tail sees the cells' drain voltage
XMDR outr outr tr vss sg13_lv_nmos w=11u l=0.35u ng=2
XMTR tr nbias vss vss sg13_lv_nmos w=55u l=1u ng=5

* servo amplifier, outr against V_CM, drives vcp
* two stages, so vcp can sit below the inputs' common mode at the fast corner
XMTP tp nbias vss vss sg13_lv_nmos w=8u l=1u
* 2 uA/um at L=2u, strong enough inversion that 8 uA slews the Miller capacitor at wake-up without raising gm
XMA1 ap vcm tp vss sg13_lv_nmos w=2u l=2u
XMA2 oa outr tp vss sg13_lv_nmos w=2u l=2u
XMAL1 ap ap vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMAL2 oa ap vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* output stage, 8 uA at the loads' density
XMAO vcp oa vdd vdd sg13_lv_pmos w=32u l=1u ng=4
XMAS vcp nbias vss vss sg13_lv_nmos w=8u l=1u
* Miller capacitor with a nulling resistor, about 1/gm of the output stage
XCA oa za cap_cmim w=36u l=36u
XRA za vcp vss rppd w=0.5u l=15u b=0

* vcn amplifier, s3 against outr
XMTN tn nbias vss vss sg13_lv_nmos w=10u l=1u
* 1.3 uA/um at L=2u, for slew at wake-up
XMB1 bp s3 tn vss sg13_lv_nmos w=4u l=2u
XMB2 o1 outr tn vss sg13_lv_nmos w=4u l=2u
XMBL1 bp bp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMBL2 o1 bp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
* output stage, reaches within 45 mV of vdd in triode
XMO2 vcn o1 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
XMO3 vcn nbias vss vss sg13_lv_nmos w=8u l=1u
* Miller capacitor with a nulling resistor
XCC o1 cz cap_cmim w=28u l=28u
XRZ cz vcn vss rppd w=0.5u l=29u b=0
* s3 carries only I_N/8 near the knee, so vcn also drives it through a capacitor
XCF vcn_rcv s3 cap_cmim w=12u l=12u

* wake-up pull on g1 and g3
* The 0.4 uA sinks alone take about 1 us to bring the 160 um gates down from vdd. Each sense device
* copies its diode, so its drain rises past the 0.17 uA sink once the gate is within about 30 mV of
* its level, and the pull then stops by itself.
XMK1 k1 g1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMK3 k3 g3 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMJ1 k1 nbias vss vss sg13_lv_nmos w=0.5u l=4u
XMJ3 k3 nbias vss vss sg13_lv_nmos w=0.5u l=4u
* invert the sense
XMQ1 q1 k1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMQ3 q3 k3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG1 q1 nbias vss vss sg13_lv_nmos w=0.5u l=4u
XMG3 q3 nbias vss vss sg13_lv_nmos w=0.5u l=4u
* 4 uA pulls, ten times the diodes' sinks
XMW1 g1 q1 w1 vss sg13_lv_nmos w=1u l=0.5u
XMW3 g3 q3 w3 vss sg13_lv_nmos w=1u l=0.5u
XMX1 w1 nbias vss vss sg13_lv_nmos w=4u l=1u
XMX3 w3 nbias vss vss sg13_lv_nmos w=4u l=1u

* power-down pulls
XMD1 gpass enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMD2 da enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMD3 db enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMD4 outc enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMD5 vcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMD6 vcn enb vss vss sg13_lv_nmos w=1u l=0.13u
XMD7 k1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMD8 k3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMU1 pt en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMU2 g1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMU8 g3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMU3 d2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMU4 ap en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMU9 oa en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMU5 vcp en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMU6 bp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMU7 o1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends vga_ctrl
