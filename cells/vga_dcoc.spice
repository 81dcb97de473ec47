* Offset-cancellation loop
.subckt vga_dcoc inp inn fbp fbn cm_drv cm_rcv fast en nbias pbias vdd vss

* invert en and fast
* logic only, minimum length
XMENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMFSP fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u
XMFSN fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference current, one unit released and eighteen in fast mode
* 1u/1u from pbias gives about 0.58 uA a unit. The fast units sit at a lower VDS, so 17 of
* them, not 15, bring the OTA tail to 16 times its released value.
XMRA ra pbias vdd vdd sg13_lv_pmos w=1u l=1u
XMRB rb pbias vdd vdd sg13_lv_pmos w=17u l=1u ng=17
* switches carry at most 10 uA, minimum length
XMRAE nb enb ra vdd sg13_lv_pmos w=1u l=0.13u
XMRBF rf fastb rb vdd sg13_lv_pmos w=2u l=0.13u
XMRBE nb enb rf vdd sg13_lv_pmos w=2u l=0.13u

* OTA mirror diode
* 16 fingers of 0.5u/20u, so every OTA current is a count of fingers at about 36 nA released;
* narrow fingers halve the gate area that the reference must charge at enable
XMND nb nb vss vss sg13_lv_nmos w=8u l=20u ng=16
XMNDE nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* input pair, inp drives fbn
* 3 nA/um at L=1u is deep weak inversion (gm/ID near 32, still 31 at 16 times the current),
* and 24 um2 gives sigma(Vos) of 1.1 mV
XM1 xn inp tail vss sg13_lv_nmos w=24u l=1u ng=4
XM2 xp inn tail vss sg13_lv_nmos w=24u l=1u ng=4

* tail, four fingers
XM3 tail nb vss vss sg13_lv_nmos w=2u l=20u ng=4

* folding sources under common-mode control
* 20 nA/um at L=2.5u, 20 um2 each keeps their share of the offset near 1 mV
XM4 xp cm_rcv vdd vdd sg13_lv_pmos w=8u l=2.5u ng=8
XM5 xn cm_rcv vdd vdd sg13_lv_pmos w=8u l=2.5u ng=8

* folding cascodes
* weak inversion at L=0.5u, VSG about 0.3 V less than vcasp's diode
XM6 fbp vcasp xp vdd sg13_lv_pmos w=8u l=0.5u ng=2
XM7 fbn vcasp xn vdd sg13_lv_pmos w=8u l=0.5u ng=2

* output sinks, two fingers
* L=20u sets the output resistance, so the DC gain, near 45 dB
XM8 fbp nb vss vss sg13_lv_nmos w=1u l=20u ng=2
XM9 fbn nb vss vss sg13_lv_nmos w=1u l=20u ng=2

* integrating capacitors
* 930 um2 at 1.5 fF/um2
XC1 fbp vss cap_cmim w=30.5u l=30.5u
XC2 fbn vss cap_cmim w=30.5u l=30.5u

* pull the outputs to vss when disabled
XM10 fbp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XM11 fbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* cascode bias, unscaled
* 0.43 uA from nbias into a 0.5u/4u diode puts vcasp near 0.6 V, so the folding sources keep
* 0.29 V released and 0.2 V in fast mode
XM12 vcasp vcasp vdd vdd sg13_lv_pmos w=0.5u l=4u
XM13 vcasp nbias cb vss sg13_lv_nmos w=0.5u l=1u
XM14 cb en vss vss sg13_lv_nmos w=1u l=0.13u
XM15 vcasp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* common-mode reference
* 2 uA from pbias into a replica of S1's feedback pair at its 1 uA/um, standing on 122 kohm,
* so the feedback pair's tail keeps about 0.26 V
XM16 vs pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XM17 vref enb vs vdd sg13_lv_pmos w=1u l=0.13u
XM18 vref vref vr vss sg13_lv_nmos w=2u l=0.5u
XR1 vr vss vss rppd w=0.5u l=240u b=0
XM19 vref enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* common-mode sensing pairs, reference sides into the diode
* offset here only moves the common mode, so 4 um2 is enough
XM20 vdd fbp ca vss sg13_lv_nmos w=2u l=2u
XM21 cm_drv vref ca vss sg13_lv_nmos w=2u l=2u
XM22 vdd fbn cb2 vss sg13_lv_nmos w=2u l=2u
XM23 cm_drv vref cb2 vss sg13_lv_nmos w=2u l=2u

* sensing tails, two fingers each
XM24 ca nb vss vss sg13_lv_nmos w=1u l=20u ng=2
XM25 cb2 nb vss vss sg13_lv_nmos w=1u l=20u ng=2

* common-mode diode
* half the folding sources' fingers, since it carries half their current at balance
XM26 cm_drv cm_drv vdd vdd sg13_lv_pmos w=4u l=2.5u ng=4

* pull the common-mode gates to vdd when disabled
XM27 cm_drv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM28 cm_rcv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* start-up clamps, fast mode only
* While fbp and fbn sit far below vref at enable, S1's feedback pair is off and the OTA winds
* up, so followers from vref lift both outputs. They are off once released, so they cost no
* DC gain, and their leakage in fast mode is a few uV at the OTA input.
XM29 cd vclamp fbp vss sg13_lv_nmos w=2u l=1u
XM30 cd vclamp fbn vss sg13_lv_nmos w=2u l=1u
* vclamp follows vref in fast mode and is held at vss otherwise
XM31 vclamp fast vref vss sg13_lv_nmos w=0.5u l=0.13u
XM32 vclamp fastb vref vdd sg13_lv_pmos w=0.5u l=0.13u
XM33 vclamp fastb vss vss sg13_lv_nmos w=0.5u l=0.13u
* series switch keeps the clamps' leakage out of the disabled current
XM34 cd enb vdd vdd sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
* Metal2 at 0.18 fF/um inside the block (doc/notes/vga_top-floorplan.md). They stand until the
* offset loop is drawn.
* folding nodes, 15 um each
CWXP xp vss 3f
CWXN xn vss 3f
* common-mode diode and the folding sources' gate line, 15 and 30 um
CWCD cm_drv vss 3f
CWCR cm_rcv vss 5f
* cascode and reference lines, 15 and 20 um
CWCA vcasp vss 3f
CWRF vref vss 4f
* mirror gate line under every sink, 30 um
CWNB nb vss 5f
* input pair tail, 10 um
CWTL tail vss 2f
.ends vga_dcoc
