* RIDAL top level
.subckt pll ref band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ icp0 icp1 icp2 icp3 icp4 cp_en p0 p1 p2 p3 s0 s1 s2
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_div8 state0 state1 state2 state3
+ fb bb refb vdd vss

* reference path
xrefbuf ref refb vdd vss refbuf
xpfd refb fb up dn vdd vss pfd
xbbpd fb refb bb vdd vss bbpd

* proportional path
xpump up dn icp0 icp1 icp2 icp3 icp4 cp_en vp ibias vdd vss pump
xprop vp vpref vring vbg vdd vss prop
xbias ibias vbp vbg vpref vdd vss bias

* integral and band DACs
xband band0 band1 band2 band3 band4 vbp vring vdd vss dac_band
xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbp vring vdd vss dac_fine

* oscillator and buffers
xring vring r0 r1 r2 r3 r4 r5 r6 r7 vss ring
xbuf0 r0 r4 ck0 vdd vss cml2cmos
xbuf1 r1 r5 ck1 vdd vss cml2cmos
xbuf2 r2 r6 ck2 vdd vss cml2cmos
xbuf3 r3 r7 ck3 vdd vss cml2cmos
xbuf4 r4 r0 ck4 vdd vss cml2cmos
xbuf5 r5 r1 ck5 vdd vss cml2cmos
xbuf6 r6 r2 ck6 vdd vss cml2cmos
xbuf7 r7 r3 ck7 vdd vss cml2cmos

* dummy loads matching the divider inputs
xdum1 ck1 vdd vss pll_load
xdum2 ck2 vdd vss pll_load
xdum3 ck3 vdd vss pll_load
xdum5 ck5 vdd vss pll_load
xdum6 ck6 vdd vss pll_load
xdum7 ck7 vdd vss pll_load

* feedback divider and logic clock
xpre ck0 mc pre vdd vss prescaler
xcount pre p0 p1 p2 p3 s0 s1 s2 mc fb vdd vss counter
xdiv8 ck4 clk_div8 state0 state1 state2 state3 vdd vss div8

* wire loads
cvp vp vss {0.15f*wire}
cvring vring vss {0.15f*wire}
cup up vss {0.15f*wire}
cdn dn vss {0.15f*wire}
cmc mc vss {0.15f*wire}
cpre pre vss {0.15f*wire}
cbias ibias vss {0.15f*wire}
cvbp vbp vss {0.15f*wire}
cvbg vbg vss {0.15f*wire}
cvpref vpref vss {0.15f*wire}
.ends pll

* gate load of one divider input
.subckt pll_load in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2     $ prescaler and div8 clock gate, 2 fins
Np out in vdd vdd pmos_lvt l=20n nfin=2     $ its PMOS twin
Cout out vss {0.15f*wire}
.ends pll_load
