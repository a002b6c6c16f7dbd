* Bang-bang phase detector
.subckt bbpd fb ref bb vdd vss

* clock path
Nc1 fbn fb vss vss nmos_rvt l=20n nfin=2 $ same input load as the ref path
Nc2 fbn fb vdd vdd pmos_rvt l=20n nfin=2 $ same input load as the ref path
Nc3 clk fbn vss vss nmos_rvt l=20n nfin=4 $ drives tail and precharge gates
Nc4 clk fbn vdd vdd pmos_rvt l=20n nfin=4 $ drives tail and precharge gates

* data path
* ref passes four stages against two in the clock path: the sampler
* resolves about 12 ps after clk crosses, and the two extra stages move
* the data crossing by the same amount, so bb flips at zero skew
Nd1 r1 ref vss vss nmos_rvt l=20n nfin=2 $ same input load as the clock path
Nd2 r1 ref vdd vdd pmos_rvt l=20n nfin=2 $ same input load as the clock path
Nd5 r2 r1 vss vss nmos_rvt l=20n nfin=2 $ delay stage
Nd6 r2 r1 vdd vdd pmos_rvt l=20n nfin=2 $ delay stage
Nd7 refn r2 vss vss nmos_rvt l=20n nfin=2 $ delay stage, inverted data for the sampler
Nd8 refn r2 vdd vdd pmos_rvt l=20n nfin=2 $ delay stage
Nd3 refp refn vss vss nmos_rvt l=40n nfin=2 $ true data, long channel trims the crossing
Nd4 refp refn vdd vdd pmos_rvt l=40n nfin=2 $ true data

* sense amplifier
Ntl tail clk vss vss nmos_lvt l=20n nfin=4 $ tail, fast evaluation
Ni1 x1 refp tail vss nmos_lvt l=20n nfin=4 $ input pair, sized for low offset against kickback
Ni2 x2 refn tail vss nmos_lvt l=20n nfin=4 $ input pair
Nl1 outn outp x1 vss nmos_lvt l=20n nfin=2 $ cross-coupled NMOS
Nl2 outp outn x2 vss nmos_lvt l=20n nfin=2 $ cross-coupled NMOS
Npl1 outn outp vdd vdd pmos_lvt l=20n nfin=2 $ cross-coupled PMOS
Npl2 outp outn vdd vdd pmos_lvt l=20n nfin=2 $ cross-coupled PMOS
* The internal nodes x1 and x2 reach vdd minus a threshold through the
* cross-coupled NMOS while the outputs are precharged, which clears the
* last decision. Separate precharge devices on x1 and x2 were left out:
* with both paths at vdd the simulator stalls with a too-small step.
Npr1 outn clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, half a cycle to settle
Npr2 outp clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge

* output buffers, so the latch state never loads the sampler unevenly
Nb1 setn outn vdd vdd pmos_rvt l=20n nfin=1 $ small, equal load on both outputs
Nb2 setn outn vss vss nmos_rvt l=20n nfin=1 $ small, equal load on both outputs
Nb3 resn outp vdd vdd pmos_rvt l=20n nfin=1 $ as Nb1
Nb4 resn outp vss vss nmos_rvt l=20n nfin=1 $ as Nb2

* set-reset latch on the buffered outputs, which rest low
* q = NOR(resn, qn) is set when ref led fb, qn = NOR(setn, q)
Ns1 q resn vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down
Ns2 q qn vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down
Ns3 q qn s1 vdd pmos_rvt l=20n nfin=2 $ series pull-up
Ns4 s1 resn vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up
Ns5 qn setn vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down
Ns6 qn q vss vss nmos_rvt l=20n nfin=1 $ parallel pull-down
Ns7 qn q s2 vdd pmos_rvt l=20n nfin=2 $ series pull-up
Ns8 s2 setn vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up

* output
No1 bb qn vss vss nmos_rvt l=20n nfin=2 $ drives one logic input
No2 bb qn vdd vdd pmos_rvt l=20n nfin=2 $ drives one logic input
No3 qdum q vss vss nmos_rvt l=20n nfin=2 $ dummy, balances the latch loads
No4 qdum q vdd vdd pmos_rvt l=20n nfin=2 $ dummy

* wire loads
Cfbn fbn vss {0.15f*wire}
Cclk clk vss {0.15f*wire}
Cr1 r1 vss {0.15f*wire}
Cr2 r2 vss {0.15f*wire}
Crefn refn vss {0.15f*wire}
Crefp refp vss {0.15f*wire}
Ctail tail vss {0.15f*wire}
Cx1 x1 vss {0.15f*wire}
Cx2 x2 vss {0.15f*wire}
Coutn outn vss {0.15f*wire}
Coutp outp vss {0.15f*wire}
Cq q vss {0.15f*wire}
Cqn qn vss {0.15f*wire}
Csetn setn vss {0.15f*wire}
Cresn resn vss {0.15f*wire}
Cs1 s1 vss {0.15f*wire}
Cs2 s2 vss {0.15f*wire}
Cqdum qdum vss {0.15f*wire}
Cbb bb vss {0.15f*wire}
.ends bbpd
