* ---------------------------------------------------------------------------
* fixture.spice       bench front end: supply, clock source, loads
* ---------------------------------------------------------------------------

* supply, ramped from zero over tramp where ramp = 1
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})

* DCO stand-in: sine of 1.0 Vpp per side about 0.9 V, 50 ohm per side
vinp inp_src 0 sin(0.9 0.5 {fin} 0 0 0)
vinn inn_src 0 sin(0.9 0.5 {fin} 0 0 180)
rinp inp_src inp 50
rinn inn_src inn 50

* mode pins, 50 ohm sources, and TEST held low
vtest test_src 0 0
rtest test_src test 50
rdiv4 div4_src div4 50
rup up_src up 50
rdn dn_src dn 50

* output load
cload out 0 50f

xdut inp inn div4 up dn test out
+ tcnt0 tcnt1 tcnt2 tcnt3 tcnt4 tcnt5 tcnt6 tcnt7 tcnt8 tcnt9 tpass tdone vdd 0 awarot
