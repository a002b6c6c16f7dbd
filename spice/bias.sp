* bias
* The constant-gm resistor rref is a scaled copy of the proportional resistor
* in prop (R = 5k*{rscale}), ratio 1:1, so the reference current, and every
* current mirrored from it, tracks 1/R.
.subckt bias ibias vbp vbg vpref vdd vss

* constant-gm core
Nn1 ng ng vss vss nmos_lvt l=40n nfin=4         $ diode, about 11 uA near moderate inversion
Nn2 pg ng src vss nmos_lvt l=40n nfin=12        $ 3x N1 sets delta-Vgs = I*rref
Rref src vss {5k*rscale}                        $ copy of the prop R, 1:1
Np3 pg pg vdd vdd pmos_lvt l=40n nfin=8         $ mirror diode, low Vsg for 0.665 V headroom
Np4 ng pg vdd vdd pmos_lvt l=40n nfin=8         $ matches Np3, Vsd close to Np3
Cng ng vss {200f*cscale}                        $ quiets the core gates, filters mirror noise
Cpg pg vdd {200f*cscale}                        $ same filter on the PMOS gates

* start-up
* Nst pulls pg down and ng up while the core carries no current, and is cut
* off once Nsense pulls st below ng.
Rst vdd st {200k*rscale}                        $ weak pull-up, 3.5 uA at most
Nsense st ng vss vss nmos_lvt l=40n nfin=4      $ copies the core, sinks far more than Rst gives
Nst pg st ng vss nmos_lvt l=40n nfin=2          $ injects start-up current, off in operation

* ibias out, 10 uA
Npib ibias pg vdd vdd pmos_lvt l=40n nfin=8     $ 1:1 copy of the core current

* vbg, 20 uA
Nnbg vbg ng vss vss nmos_lvt l=40n nfin=8       $ 2x the core current
Npbg vbg vbg vdd vdd pmos_lvt l=40n nfin=4      $ reference PMOS that prop mirrors

* gm reference for the transconductor
* A constant-gm core of pmos_sram devices at the current density of Ngm,
* with Rq a copy of the prop R, so gm of Ngm is a fixed multiple of 1/R at
* every corner. Npsn, at the same density, takes 4x the core current and
* sets vpref, so Ngm sits at that density as well.
Nq1 qg qg vdd vdd pmos_sram l=40n nfin=20        $ unit device, 0.26 uA a fin at tt, weak inversion, where gm*R of the core varies least over corners
Nq2 qd qg qs vdd pmos_sram l=40n nfin=40         $ K = 2, small so that gm*R stays near ln 2 from weak to moderate inversion
Rq vdd qs {5k*rscale}                            $ copy of the prop R, 1:1
Nqd qd qd vss vss nmos_lvt l=40n nfin=4          $ mirror diode
Nqm qg qd vss vss nmos_lvt l=40n nfin=4          $ matches Nqd
Cqg qg vdd {50f*cscale}                          $ quiets the core gates, small for a quick start
Cqd qd vss {50f*cscale}                          $ same filter on the NMOS gates

* start-up of the gm reference
* Nqst pulls qg down and qd up while the core carries no current, and is
* cut off once Nqsense pulls stq below qd.
Rstq vdd stq {200k*rscale}                       $ weak pull-up, 3.5 uA at most
Nqsense stq qd vss vss nmos_lvt l=40n nfin=8     $ twice the core current, sinks far more than Rstq gives
Nqst qg stq qd vss nmos_lvt l=40n nfin=2         $ injects start-up current, off in operation

* vpref, the far end of R
* The transconductor mirrors Npsn, whose gate is vpref. Nfol closes a loop
* that holds vpref where Npsn carries 4x the core current from Nnpr, so the
* current through R lands in Nfol and vpref moves by 7 to 41 ohm times it.
Nnpr sense qd vss vss nmos_lvt l=40n nfin=16     $ 4x the core current, about 21 uA
Npsn sense vpref vdd vdd pmos_sram l=40n nfin=80 $ density of Nq1 at 21 uA, since at 5 uA the loop peaked to 320 ohm at 1 GHz
Nfol vdd sense vpref vss nmos_slvt l=20n nfin=128 $ wide and low threshold, so Npsn keeps 0.15 V of Vds at slow
Nnfs vpref ng vss vss nmos_lvt l=40n nfin=24    $ 60 uA, well above the current of R in lock, so Nfol never turns off
Cpr vpref vdd {2p*cscale}                       $ holds vpref above the loop's bandwidth, no peak over 160 ohm up to 10 GHz

* vbp for the DACs
Nnbp vbp ng vss vss nmos_lvt l=40n nfin=8       $ 2x the core current, about 21 uA
Npbp vbp vbp vdd vdd pmos_lvt l=80n nfin=22     $ 22 DAC fins in parallel, about 1 uA a fin
Cbp vbp vdd {0.5p*cscale}                       $ filters bias noise, short enough to settle in 1 ns

* net loads
Cw1 ng vss {0.15f*wire}
Cw2 pg vss {0.15f*wire}
Cw3 src vss {0.15f*wire}
Cw4 st vss {0.15f*wire}
Cw5 ibias vss {0.15f*wire}
Cw6 vbg vss {0.15f*wire}
Cw7 vpref vss {0.15f*wire}
Cw8 vbp vss {0.15f*wire}
Cw9 sense vss {0.15f*wire}
Cw10 qg vss {0.15f*wire}
Cw11 qd vss {0.15f*wire}
Cw12 qs vss {0.15f*wire}
Cw13 stq vss {0.15f*wire}
.ends bias
