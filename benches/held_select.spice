* ---------------------------------------------------------------------------
* held_select.spice   selection held at one phase by the retimers
* ---------------------------------------------------------------------------

vheld0 held0_src 0 {phase == 0 ? vdd : 0}
vheld1 held1_src 0 {phase == 1 ? vdd : 0}
vheld2 held2_src 0 {phase == 2 ? vdd : 0}
vheld3 held3_src 0 {phase == 3 ? vdd : 0}
vheld4 held4_src 0 {phase == 4 ? vdd : 0}
vheld5 held5_src 0 {phase == 5 ? vdd : 0}
vheld6 held6_src 0 {phase == 6 ? vdd : 0}
vheld7 held7_src 0 {phase == 7 ? vdd : 0}
rheld0 held0_src held0 50
rheld1 held1_src held1 50
rheld2 held2_src held2 50
rheld3 held3_src held3 50
rheld4 held4_src held4 50
rheld5 held5_src held5 50
rheld6 held6_src held6 50
rheld7 held7_src held7 50

* Each select is held by its own retimer, fed a bench level on D and clocked
* by its tap as in the macro, so the taps carry their real load.
xflop0 held0 q5 s0 s0b vdd 0 retimer
xflop1 held1 q6 s1 s1b vdd 0 retimer
xflop2 held2 q7 s2 s2b vdd 0 retimer
xflop3 held3 q0 s3 s3b vdd 0 retimer
xflop4 held4 q1 s4 s4b vdd 0 retimer
xflop5 held5 q2 s5 s5b vdd 0 retimer
xflop6 held6 q3 s6 s6b vdd 0 retimer
xflop7 held7 q4 s7 s7b vdd 0 retimer
