* Phase tap buffer
.subckt tapbuf in out vdd vss

* input stage, the only load a phase sees
Nn1 mid in vss vss nmos_lvt l=20n nfin=2    $ 4 fins on the phase, as small as the old dummy
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2    $ equal fins, trip point near vdd/2

* output stage
Nn2 out mid vss vss nmos_lvt l=20n nfin=6   $ fan-out 3 from mid, drives 28 fins of div8 clock
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6   $ equal fins, symmetric edges

* wire loads
Cmid mid vss {0.15f*wire}
Cout out vss {0.15f*wire}
.ends tapbuf
