# vga_ctrl: converter wind-up above V_hi and a wait after enable

With vctrl above V_hi the converter's excess I_b/8 charged d2 to vdd, and aa fell to vss. After a step from 0.9 to 0.5 V, d2 had to fall by about 0.45 V on its own net current before MPF turned on, and aa then rose through the Miller capacitor at that same current, so the gain did not move for 850 ns and then undershot by 1.8 dB. The same two nodes held vcn at its maximum-gain value for about 0.9 us after enable, because the power-down pulls left d2 at vdd. The wake bench at ss_cold with vctrl 0.5 V gave 1.97 us at commit 5b9156c.

A diode-connected NMOS from d2 to aa now carries the excess above V_hi, so d2 stays at its working level and aa stops about 0.35 V below vdd, where P4 is off. It is reverse biased everywhere below V_hi. While en is low, d2 is held at vss and aa at vdd, so at enable MPF is already on and P2 charges d2 to its level as soon as g1 comes down. The g3 pull is half the g1 pull, so that P4 conducts only once P2 holds d2, and the pull inverters sink 1 uA, so that the pulls stop before g1 passes its level.

With the generator of commit fd1c666, in a transient of the analog top at ss_cold outside the repository, vcn starts to move about 0.22 us after a step from 0.9 to 0.5 V and is within 10 mV of its final value 0.39 us after the step, with 4 mV of overshoot. After a 100 ns en-low pulse vcn is within 10 mV 0.71 us after en rises, against 0.72 us for a cold start at the same vctrl. The wake bench gives 1.02 us at ss_cold with vctrl 0.5 V at the same commit (`signoff sim signoff/vga.toml wake --corner ss_cold --at vctrl=0.5 --samples 0`, schematic).
