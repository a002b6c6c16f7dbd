* div8
.subckt div8 clk out state0 state1 state2 state3 vdd vss

* Johnson ring of inverting flops, x0 <= x3, x1 <= not x0, x2 <= not x1, x3 <= not x2
X0 x3_b clk x0 vdd vss div8_flop
X1 d1 clk x1 vdd vss div8_flop
X2 x1 clk x2 vdd vss div8_flop
X3 x2 clk x3 vdd vss div8_flop

* restore the ring from any state, d1 = x2*x3 + x0 (x0 alone on the ring)
Na1 va1 x2 vdd vdd pmos_lvt l=20n nfin=1        $ aoi21, minimum: half a cycle of slack
Na2 va1 x3 vdd vdd pmos_lvt l=20n nfin=1        $ minimum, as the rest of the gate
Na3 d1_b x0 va1 vdd pmos_lvt l=20n nfin=1       $ minimum, as the rest of the gate
Na4 d1_b x2 na1 vss nmos_lvt l=20n nfin=1       $ minimum, as the rest of the gate
Na5 na1 x3 vss vss nmos_lvt l=20n nfin=1        $ minimum, as the rest of the gate
Na6 d1_b x0 vss vss nmos_lvt l=20n nfin=1       $ minimum, as the rest of the gate
Na7 d1 d1_b vdd vdd pmos_lvt l=20n nfin=2       $ drives the flop input stage
Na8 d1 d1_b vss vss nmos_lvt l=20n nfin=1       $ minimum pull-down, half a cycle of slack
Nb1 x3_b x3 vdd vdd pmos_lvt l=20n nfin=2       $ ring inverter, drives the flop input stage
Nb2 x3_b x3 vss vss nmos_lvt l=20n nfin=1       $ minimum pull-down, as the flop input device

* state buffers, state0 = x0, state1 = not x1, state2 = x2, state3 = not x3
Nc1 s0_b x0 vdd vdd pmos_lvt l=20n nfin=1       $ minimum, a bridge input is no load
Nc2 s0_b x0 vss vss nmos_lvt l=20n nfin=1       $ minimum, a bridge input is no load
Nc3 state0 s0_b vdd vdd pmos_lvt l=20n nfin=1   $ minimum, a bridge input is no load
Nc4 state0 s0_b vss vss nmos_lvt l=20n nfin=1   $ minimum, a bridge input is no load
Nc5 state1 x1 vdd vdd pmos_lvt l=20n nfin=1     $ minimum, a bridge input is no load
Nc6 state1 x1 vss vss nmos_lvt l=20n nfin=1     $ minimum, a bridge input is no load
Nc7 s2_b x2 vdd vdd pmos_lvt l=20n nfin=1       $ minimum, a bridge input is no load
Nc8 s2_b x2 vss vss nmos_lvt l=20n nfin=1       $ minimum, a bridge input is no load
Nc9 state2 s2_b vdd vdd pmos_lvt l=20n nfin=1   $ minimum, a bridge input is no load
Nc10 state2 s2_b vss vss nmos_lvt l=20n nfin=1  $ minimum, a bridge input is no load
Nc11 state3 x3 vdd vdd pmos_lvt l=20n nfin=1    $ minimum, a bridge input is no load
Nc12 state3 x3 vss vss nmos_lvt l=20n nfin=1    $ minimum, a bridge input is no load

* output, the logic clock, same phase as state0
Nd1 out_b x0 vdd vdd pmos_lvt l=20n nfin=1      $ light load on the dynamic flop output
Nd2 out_b x0 vss vss nmos_lvt l=20n nfin=1      $ as its pull-up
Nd3 out out_b vdd vdd pmos_lvt l=20n nfin=4     $ clock net of the logic with edges near 10 ps
Nd4 out out_b vss vss nmos_lvt l=20n nfin=4     $ as its pull-up

* wire loads
Cw1 x0 vss {0.15f*wire}
Cw2 x1 vss {0.15f*wire}
Cw3 x2 vss {0.15f*wire}
Cw4 x3 vss {0.15f*wire}
Cw5 x3_b vss {0.15f*wire}
Cw6 d1 vss {0.15f*wire}
Cw7 d1_b vss {0.15f*wire}
Cw8 va1 vss {0.15f*wire}
Cw9 na1 vss {0.15f*wire}
Cw10 s0_b vss {0.15f*wire}
Cw11 s2_b vss {0.15f*wire}
Cw12 out_b vss {0.15f*wire}
.ends div8

* TSPC flop, q = not d at the rising edge
.subckt div8_flop d clk q vdd vss
N1 p d vdd vdd pmos_lvt l=20n nfin=2            $ input stage, 2 fins for a quarter-cycle setup at 4.4 GHz
N2 n1 clk p vdd pmos_lvt l=20n nfin=2           $ clocked pull-up, as the input device
N3 n1 d vss vss nmos_lvt l=20n nfin=1           $ minimum pull-down of the input stage
N4 n2 clk vdd vdd pmos_lvt l=20n nfin=1         $ precharge
N5 n2 n1 x vss nmos_lvt l=20n nfin=3            $ evaluate, fast so a held-high q dips by 0.1 V at most
N6 x clk vss vss nmos_lvt l=20n nfin=3          $ evaluate foot, as the evaluate device
N7 q n2 vdd vdd pmos_lvt l=20n nfin=2           $ output, drives the next flop and two buffers
N8 q clk y vss nmos_lvt l=40n nfin=1            $ long: a weak pull-down keeps the dip small
N9 y n2 vss vss nmos_lvt l=20n nfin=1           $ minimum, in series with the long device
Cw1 p vss {0.15f*wire}
Cw2 n1 vss {0.15f*wire}
Cw3 n2 vss {0.15f*wire}
Cw4 x vss {0.15f*wire}
Cw5 y vss {0.15f*wire}
.ends div8_flop
