* Reference input buffer
.subckt refbuf in out vdd vss

* input stage
Nin1 mid in vss vss nmos_rvt l=20n nfin=2 $ small gate load for the off-chip source
Nip1 mid in vdd vdd pmos_rvt l=20n nfin=2 $ equal fins, trip point near vdd/2

* output stage
Non1 out mid vss vss nmos_rvt l=20n nfin=4 $ fan-out of two, drives pfd, bbpd and one logic input
Nop1 out mid vdd vdd pmos_rvt l=20n nfin=4 $ equal fins, symmetric edges

* wire loads
Cmid mid vss {0.15f*wire}
Cout out vss {0.15f*wire}
.ends refbuf
