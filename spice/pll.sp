* RIDAL top level
.subckt pll ref band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ icp0 icp1 icp2 icp3 icp4 cp_en bias_fast p0 p1 p2 p3 s0 s1 s2
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_div8 state0 state1 state2 state3
+ fb bb refb vdd vss

* reference path
xrefbuf ref refb vdd vss refbuf
xpfd refb fb up dn vdd vss pfd
xbbpd fb refb bb vdd vss bbpd

* oscillator chain, pump and prop included
xosc up dn icp0 icp1 icp2 icp3 icp4 cp_en bias_fast
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ vp vpref vring ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap4 vdd vdd vss oscillator

* feedback divider and logic clock
xpre tap0 mc pre vdd vss prescaler
xcount pre p0 p1 p2 p3 s0 s1 s2 mc fb vdd vss counter
xdiv8 tap4 clk_div8 state0 state1 state2 state3 vdd vss div8

* wire loads
cup up vss {0.15f*wire}
cdn dn vss {0.15f*wire}
cmc mc vss {0.15f*wire}
cpre pre vss {0.15f*wire}
ctap0 tap0 vss {0.15f*wire}
ctap4 tap4 vss {0.15f*wire}
.ends pll
