* RIDAL oscillator chain
* Everything that sets the ring frequency in the loop: bias, pump, prop, both
* DACs, the ring, its eight buffers and a tap buffer on every phase. The loop
* and every bench that measures a code, a band edge or a gain use this level.
* The phase buffers have a supply port of their own, vddb, so that a bench can
* read the current of the ring's supply apart. The loop ties vddb to vdd.
* bias_fast high bypasses the filter of the DAC gate line in bias, from reset
* through calibration. The benches tie it low, as the loop holds it in tracking.
.subckt oscillator up dn icp0 icp1 icp2 icp3 icp4 cp_en bias_fast
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ vp vpref vring ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap4 vdd vddb vss

* bias and proportional path
xbias bias_fast ibias vbp vbg vpref vdd vss bias
xpump up dn icp0 icp1 icp2 icp3 icp4 cp_en vp ibias vdd vss pump
xprop vp vpref vring vbg vdd vss prop

* band and fine DACs
xband band0 band1 band2 band3 band4 vbp vring vdd vss dac_band
xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbp vring vdd vss dac_fine

* ring and phase buffers
xring vring r0 r1 r2 r3 r4 r5 r6 r7 vss ring
xbuf0 r0 r4 ck0 vddb vss cml2cmos
xbuf1 r1 r5 ck1 vddb vss cml2cmos
xbuf2 r2 r6 ck2 vddb vss cml2cmos
xbuf3 r3 r7 ck3 vddb vss cml2cmos
xbuf4 r4 r0 ck4 vddb vss cml2cmos
xbuf5 r5 r1 ck5 vddb vss cml2cmos
xbuf6 r6 r2 ck6 vddb vss cml2cmos
xbuf7 r7 r3 ck7 vddb vss cml2cmos

* equal phase loads
* Every phase drives one tap buffer. The prescaler hangs behind tap0 and the
* div8 behind tap4, so no phase sees a divider's clock gate.
xtap0 ck0 tap0 vddb vss tapbuf
xtap1 ck1 tap1 vddb vss tapbuf
xtap2 ck2 tap2 vddb vss tapbuf
xtap3 ck3 tap3 vddb vss tapbuf
xtap4 ck4 tap4 vddb vss tapbuf
xtap5 ck5 tap5 vddb vss tapbuf
xtap6 ck6 tap6 vddb vss tapbuf
xtap7 ck7 tap7 vddb vss tapbuf

* wire loads
cvp vp vss {0.15f*wire}
cvring vring vss {0.15f*wire}
cbias ibias vss {0.15f*wire}
cvbp vbp vss {0.15f*wire}
cvbg vbg vss {0.15f*wire}
cvpref vpref vss {0.15f*wire}
ctap1 tap1 vss {0.15f*wire}
ctap2 tap2 vss {0.15f*wire}
ctap3 tap3 vss {0.15f*wire}
ctap5 tap5 vss {0.15f*wire}
ctap6 tap6 vss {0.15f*wire}
ctap7 tap7 vss {0.15f*wire}
.ends oscillator
