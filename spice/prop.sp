* Proportional path
.subckt prop vp vpref vring vbg vdd vss

* filter, pole at 1/(2 pi R Cp) = 150 MHz
Rp vp vpref {5k*rscale}
Cp vp vpref {212f*cscale}

* transconductor
* alpha = Kring*gm*Icp*R/f_out = 0.18 at 4 GHz needs
*   gm = 0.18*f_out/(Kring*Icp*R) = 717 MHz/(2.30 MHz/uA * 42.9 uA * 5k) = 1.45 mS.
* Ngm sits at the current density of the gm reference in bias, where a fin
* gives 7.4 uS, so gm follows 1/R and tracks the fine DAC gain. Low density
* keeps Ngm in saturation with 0.23 V of Vsd at slow, where a 32-fin lvt
* device at 160 uA gives at most 870 uS. Note that the quiescent current is
* only 56 uA, so dac_band carries the rest of the ring current in its base.
Ngm vring vp vdd vdd pmos_sram l=40n nfin=200 $ 10 x Nq1 in bias, gm about 1.48 mS

* current clamp
* A 1/20 replica of the transconductor is compared with 5 uA set from vbg.
* Past that threshold (about 130 uA in the transconductor, 74 uA above its
* rest at tt) the comparison node turns on a follower that holds vp up, so a held
* UP cannot push the ring past 4.4 GHz. Below the threshold the follower is
* off and the small signal gain does not see it.
Nmon mon vp vdd vdd pmos_sram l=40n nfin=10 $ 1/20 replica of the transconductor
Nrf nd vbg vdd vdd pmos_lvt l=40n nfin=1 $ 5 uA from the vbg reference
Nnd nd nd vss vss nmos_lvt l=40n nfin=4 $ diode of the threshold mirror
Nsk mon nd vss vss nmos_lvt l=40n nfin=4 $ 5 uA threshold, 1:1 with Nnd
Ncl vdd mon vp vss nmos_slvt l=20n nfin=16 $ follower, low threshold and wide so vp stays near the knee at full pump current

* wire loads
Cvp vp vss {0.15f*wire}
Cmon mon vss {0.15f*wire}
Cnd nd vss {0.15f*wire}
.ends prop
