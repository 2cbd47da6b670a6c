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

* mode pins, 50 ohm sources
rdiv4 div4_src div4 50
rup up_src up 50
rdn dn_src dn 50

* output load
cload out 0 50f

xdut inp inn div4 up dn out vdd 0 awarot
