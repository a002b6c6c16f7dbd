* dac_band
* Sources are pmos_lvt l=80n fins at the vbp density, about 1 uA a fin.
* The band unit is 40 fins, the fixed base 250 fins.
.subckt dac_band band0 band1 band2 band3 band4 vbp vring vdd vss

* fixed base
Nbase vring vbp vdd vdd pmos_lvt l=80n nfin=250   $ with the 56 uA of prop at rest, band 0 near 1.7 GHz at typical

* bit 0
Xinv0 vss vdd band0 off0 INVx1_ASAP7_75t_R        $ kit inverter, static code
Nsrc0 leg0 vbp vdd vdd pmos_lvt l=80n nfin=40     $ one band unit, about 100 MHz a band near 4 GHz
Nsw0 vring off0 leg0 vdd pmos_lvt l=20n nfin=33   $ under 20 mV drop at the slow corner

* bit 1
Xinv1 vss vdd band1 off1 INVx1_ASAP7_75t_R        $ kit inverter, static code
Nsrc1 leg1 vbp vdd vdd pmos_lvt l=80n nfin=80     $ 2 x 40 fins
Nsw1 vring off1 leg1 vdd pmos_lvt l=20n nfin=66   $ under 20 mV drop at the slow corner

* bit 2
Xinv2 vss vdd band2 off2 INVx1_ASAP7_75t_R        $ kit inverter, static code
Nsrc2 leg2 vbp vdd vdd pmos_lvt l=80n nfin=160    $ 4 x 40 fins
Nsw2 vring off2 leg2 vdd pmos_lvt l=20n nfin=132  $ under 20 mV drop at the slow corner

* bit 3
Xinv3 vss vdd band3 off3 INVx1_ASAP7_75t_R        $ kit inverter, static code
Nsrc3 leg3 vbp vdd vdd pmos_lvt l=80n nfin=320    $ 8 x 40 fins
Nsw3 vring off3 leg3 vdd pmos_lvt l=20n nfin=264  $ under 20 mV drop at the slow corner

* bit 4
Xinv4 vss vdd band4 off4 INVx1_ASAP7_75t_R        $ kit inverter, static code
Nsrc4 leg4 vbp vdd vdd pmos_lvt l=80n nfin=640    $ 16 x 40 fins
Nsw4 vring off4 leg4 vdd pmos_lvt l=20n nfin=528  $ under 20 mV drop at the slow corner

* net loads
Cw0 off0 vss {0.15f*wire}
Cw1 leg0 vss {0.15f*wire}
Cw2 off1 vss {0.15f*wire}
Cw3 leg1 vss {0.15f*wire}
Cw4 off2 vss {0.15f*wire}
Cw5 leg2 vss {0.15f*wire}
Cw6 off3 vss {0.15f*wire}
Cw7 leg3 vss {0.15f*wire}
Cw8 off4 vss {0.15f*wire}
Cw9 leg4 vss {0.15f*wire}
.ends dac_band
