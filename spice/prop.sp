* Proportional path
.subckt prop vp vpref vring vbg vdd vss

* filter, pole at 1/(2 pi R Cp) = 150 MHz
Rp vp vpref {5k*rscale}
Cp vp vpref {212f*cscale}

* transconductor
* The fin count follows from alpha = Kring*gm*Icp*R/f_out = 0.18 at 4 GHz:
*   gm = 0.18*f_out/(Kring*Icp*R) = 717 MHz/(4.60 MHz/uA * 42.9 uA * 5k) = 727 uS
*   nfin = gm/gm1, with gm1 = 45.8 uS per fin of this device at the vpref bias
*   and the vring of 3.98 GHz (0.431 V at typical), so nfin = 16.
* Kring is Kp/gm of the tracking bench at typical near 4 GHz, with vp moved
* against the stiff vpref. Note that nfin also sets the quiescent current at
* 5 uA a fin. Reset nfin when Kring moves, and keep Nmon at one fin per
* sixteen of Ngm.
Ngm vring vp vdd vdd pmos_lvt l=40n nfin=16 $ 4 x Npsn in bias, gm about 730 uS

* current clamp
* A 1/16 replica of the transconductor is compared with 7.5 uA set from vbg.
* Past that threshold (about 120 uA in the transconductor) the comparison
* node turns on a follower that holds vp up, so a held UP cannot push the
* ring past 4.4 GHz. Below the threshold the follower is off and the small
* signal gain does not see it.
Nmon mon vp vdd vdd pmos_lvt l=40n nfin=1 $ 1/16 replica of the transconductor
Nrf nd vbg vdd vdd pmos_lvt l=40n nfin=2 $ 10 uA from the vbg reference
Nnd nd nd vss vss nmos_lvt l=40n nfin=4 $ diode of the threshold mirror
Nsk mon nd vss vss nmos_lvt l=40n nfin=3 $ 7.5 uA threshold
Ncl vdd mon vp vss nmos_slvt l=20n nfin=16 $ follower, low threshold and wide so vp stays near the knee at full pump current

* wire loads
Cvp vp vss {0.15f*wire}
Cmon mon vss {0.15f*wire}
Cnd nd vss {0.15f*wire}
.ends prop
