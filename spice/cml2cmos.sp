* cml2cmos
.subckt cml2cmos inp inn out vdd vss

* couple the ring swing in
Ccp inp ap {8f*cscale}                      $ ten times the inverter input, little swing lost
Ccn inn an {8f*cscale}                      $ matches Ccp
Rfp ap bp {200k*rscale}                     $ self-bias at the trip point, recovers in about 2 ns
Rfn an bn {200k*rscale}                     $ matches Rfp

* self-biased input inverters
Nn1 bp ap vss vss nmos_lvt l=20n nfin=3     $ gain stage, fast enough at the slow corner
Np1 bp ap vdd vdd pmos_lvt l=20n nfin=3     $ equal to Nn1, trip point near vdd/2
Nn2 bn an vss vss nmos_lvt l=20n nfin=3     $ matches the inp side
Np2 bn an vdd vdd pmos_lvt l=20n nfin=3     $ equal to Nn2

* cross-couple the two sides
Nn3 bp bn vss vss nmos_lvt l=20n nfin=1     $ weak, squares up the edges without fighting
Np3 bp bn vdd vdd pmos_lvt l=20n nfin=1     $ equal to Nn3
Nn4 bn bp vss vss nmos_lvt l=20n nfin=1     $ weak, as Nn3
Np4 bn bp vdd vdd pmos_lvt l=20n nfin=1     $ equal to Nn4

* output and its mirror load
Nn5 out bp vss vss nmos_lvt l=20n nfin=3     $ drives two kit inverter inputs
Np5 out bp vdd vdd pmos_lvt l=20n nfin=3     $ equal to Nn5 for a 50% duty cycle
Nn6 vss bn vss vss nmos_lvt l=20n nfin=3     $ gate load on bn equal to Nn5 on bp, no switching node
Np6 vdd bn vdd vdd pmos_lvt l=20n nfin=3     $ gate load equal to Np5

* net loads
Cw1 ap vss {0.15f*wire}
Cw2 an vss {0.15f*wire}
Cw3 bp vss {0.15f*wire}
Cw4 bn vss {0.15f*wire}
Cw5 out vss {0.15f*wire}
.ends cml2cmos
