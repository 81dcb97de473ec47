* Beta-multiplier bias
.subckt vga_bias en nbias pbias ok vdd vss

* enable inverter
* minimum logic devices, PMOS twice as wide
XMIP disable en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN disable en vss vss sg13_lv_nmos w=0.5u l=0.13u

* core PMOS mirror
* 0.24 uA/um at L=1u: VSG near 0.42 V and gm/gds near 170, so the copies barely see their VSD
XMP1 cascode pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMP2 pgate pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* core NMOS pair, unit and eight-fold
* 0.24 uA/um at L=1u keeps the unit near weak inversion (gm/ID near 25) with little gate to charge
XMN1 ngate ngate vss vss sg13_lv_nmos w=20u l=1u ng=2
XMN2 drain ngate degen vss sg13_lv_nmos w=160u l=1u ng=16

* pair cascodes
* Ratioed like the pair, so both pair drains sit at the same voltage and the NMOS Early
* effect (gm/gds near 30) drops out of the current.
XMC1 cascode cascode ngate vss sg13_lv_nmos w=20u l=0.5u ng=2
XMC2 pgate cascode drain vss sg13_lv_nmos w=160u l=0.5u ng=16

* R_B
* Trimmed for 110 uA in the tails (4.7 uA in the core). It drops 66 mV, above phi_t ln(8),
* because the unit sits at the edge of moderate inversion.
XRB degen rbs vss rppd w=2u l=107.5u b=0
* R_B's own switch, about 25 ohm against its 14 kohm. With en low the 160u pair and its
* cascode otherwise leak 0.85 uA at ff_hot from the pulled-up PMOS gate.
XSRB rbs en vss vss sg13_lv_nmos w=20u l=0.13u ng=2

* core disable
* L=0.5u keeps the leakage small while en is high
XMEP pgate en vdd vdd sg13_lv_pmos w=1u l=0.5u
XMEN1 ngate disable vss vss sg13_lv_nmos w=1u l=0.5u
XMEN2 cascode disable vss vss sg13_lv_nmos w=1u l=0.5u

* nbias feed
* 11 copies of the core current, about 52 uA, charge the 10 pF of tail gates in about 0.1 us
XMPN nbias pgate vdd vdd sg13_lv_pmos w=220u l=1u ng=22

* nbias diode
* 1 uA/um at L=1u in the tails' 11 um fingers, which the tails copy exactly
XMNN nbias nbias vss vss sg13_lv_nmos w=55u l=1u ng=5

* nbias clamp
* empties the tail gates in about 15 ns
XMNX nbias disable vss vss sg13_lv_nmos w=2u l=0.5u

* pbias feed
* two copies of the unit, cascoded like the core
XMNP pfeed ngate pfs vss sg13_lv_nmos w=40u l=1u ng=4
* branch switch, 0.3 mV at 9 uA; the pulled-up pbias otherwise leaks 0.3 uA through the feed
XSNP pfs en vss vss sg13_lv_nmos w=10u l=0.13u
XMCP pbias cascode pfeed vss sg13_lv_nmos w=40u l=0.5u ng=4

* pbias diode
* 0.5 uA/um at L=1u
XMPP pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* pbias clamp
XMPX pbias en vdd vdd sg13_lv_pmos w=2u l=0.5u

* idle detector
* About 1 uA of pull-up (0.6 to 1.7 uA over the corners) against a unit copy of the NMOS
* side, so idle falls once the core passes about a fifth of its current. The pull-up has no
* path to vss while the core is off, so it draws nothing with en low.
XMDP idle vss idles vdd sg13_lv_pmos w=0.15u l=6u
* pull-up switch, on while en is high; the disabled pair's gate leaks 0.4 uA at ff_hot through the copy otherwise
XSDP idles disable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMDN idle ngate vss vss sg13_lv_nmos w=20u l=1u ng=2

* idle lift
* 54 fF holds idle near vdd during a supply ramp, while the pull-up is still below its
* threshold, so the start-up already acts at a low supply.
XCD idle vdd cap_cmim w=6u l=6u

* start-up gate, low while en and idle are high
XMS1 startb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMS2 startb idle vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMS3 startb en stack vss sg13_lv_nmos w=1u l=0.13u
XMS4 stack idle vss vss sg13_lv_nmos w=1u l=0.13u

* start-up switch
* Joins the PMOS diode to the NMOS diode stack, so both sides of the core start together.
* Injecting on one side alone left the other side's gates to be charged by the core's own
* few uA, which took 0.3 us.
XMSU pgate startb cascode vdd sg13_lv_pmos w=1u l=0.5u

* run detector
* Half the core current against a 0.15u/40u pull-down gated by en (0.3 to 1 uA over the
* corners). At a low supply the pull-down still wins, so ok stays low until the core conducts.
XMRP run pgate vdd vdd sg13_lv_pmos w=10u l=1u
XMRN run en vss vss sg13_lv_nmos w=0.15u l=40u
XMRX run disable vss vss sg13_lv_nmos w=1u l=0.5u

* run hold
* 96 fF outweighs the copy's drain junction to its n-well, which drags run up with a supply ramp.
XCR run vss cap_cmim w=8u l=8u

* ok buffer
XMO1 runb run vdd vdd sg13_lv_pmos w=1u l=0.13u
XMO2 runb run vss vss sg13_lv_nmos w=0.5u l=0.13u
XMO3 ok runb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMO4 ok runb vss vss sg13_lv_nmos w=0.5u l=0.13u

* estimated wire loads
* Metal2 at 0.18 fF/um inside the block (doc/notes/vga_top-floorplan.md). They stand until the
* bias is drawn.
* PMOS gate line to the mirror, the nbias feed and the detector, 40 um
CWPG pgate vss 7f
* NMOS gate line to the pair, the pbias feed and the detector, 30 um
CWNG ngate vss 5f
* cascode gate line, 30 um
CWCS cascode vss 5f
* eight-fold side's drain, 10 um
CWDR drain vss 2f
* detector nodes, 15 um each
CWID idle vss 3f
CWRN run vss 3f
.ends vga_bias
