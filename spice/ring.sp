* ring
* Stage k drives p[k] and p[k+4]. Each inverter takes its input from the
* phase five steps behind (p[k-5]), so stage 0 is fed crossed from stage 3.
* Every device is twice as wide as speed alone asks: the ring carries twice
* the current at the same frequency, so its own jitter falls by about sqrt(2).
.subckt ring vring p0 p1 p2 p3 p4 p5 p6 p7 vss

* stage 0
Nn0 p0 p3 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np0 p0 p3 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn0, centred crossing
Nln0 p0 p4 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp0 p0 p4 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main
Nn4 p4 p7 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np4 p4 p7 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn4, centred crossing
Nln4 p4 p0 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp4 p4 p0 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main

* stage 1
Nn1 p1 p4 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np1 p1 p4 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn1, centred crossing
Nln1 p1 p5 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp1 p1 p5 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main
Nn5 p5 p0 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np5 p5 p0 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn5, centred crossing
Nln5 p5 p1 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp5 p5 p1 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main

* stage 2
Nn2 p2 p5 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np2 p2 p5 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn2, centred crossing
Nln2 p2 p6 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp2 p2 p6 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main
Nn6 p6 p1 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np6 p6 p1 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn6, centred crossing
Nln6 p6 p2 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp6 p6 p2 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main

* stage 3
Nn3 p3 p6 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np3 p3 p6 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn3, centred crossing
Nln3 p3 p7 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp3 p3 p7 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main
Nn7 p7 p2 vss vss nmos_rvt l=40n nfin=256      $ main inverter, about 1.1 mA at 4 GHz
Np7 p7 p2 vring vring pmos_rvt l=40n nfin=256  $ equal to Nn7, centred crossing
Nln7 p7 p3 vss vss nmos_rvt l=40n nfin=192     $ latch at 0.75 of main, no static state
Nlp7 p7 p3 vring vring pmos_rvt l=40n nfin=192 $ latch at 0.75 of main

* net loads
Cw0 p0 vss {0.15f*wire}
Cw1 p1 vss {0.15f*wire}
Cw2 p2 vss {0.15f*wire}
Cw3 p3 vss {0.15f*wire}
Cw4 p4 vss {0.15f*wire}
Cw5 p5 vss {0.15f*wire}
Cw6 p6 vss {0.15f*wire}
Cw7 p7 vss {0.15f*wire}
Cwr vring vss {0.15f*wire}
.ends ring
