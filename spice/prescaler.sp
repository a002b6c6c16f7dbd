* prescaler
.subckt prescaler clk mc out vdd vss

* flop A, a <= nor(a, b)
Na1 a_p1 a vdd vdd pmos_lvt l=20n nfin=3        $ series pull-up of the nor, wide for the 4.9 GHz setup
Na2 a_p2 b a_p1 vdd pmos_lvt l=20n nfin=3       $ series pull-up of the nor
Na3 a_n1 clk a_p2 vdd pmos_lvt l=20n nfin=3     $ clocked pull-up, same width as the stack
Na4 a_n1 a vss vss nmos_lvt l=20n nfin=1        $ parallel pull-down, one fin is enough
Na5 a_n1 b vss vss nmos_lvt l=20n nfin=1        $ parallel pull-down
Na6 a_n2 clk vdd vdd pmos_lvt l=20n nfin=1      $ precharge, half a cycle to do it
Na7 a_n2 a_n1 a_x vss nmos_lvt l=20n nfin=3     $ evaluate, strong so the held-high output barely dips
Na8 a_x clk vss vss nmos_lvt l=20n nfin=3       $ evaluate foot
Na9 a a_n2 vdd vdd pmos_lvt l=20n nfin=2        $ output pull-up, drives flop B input inverter and own nor
Na10 a clk a_y vss nmos_lvt l=20n nfin=2        $ output pull-down
Na11 a_y a_n2 vss vss nmos_lvt l=20n nfin=2     $ output pull-down

* flop B, b <= a and mc
Nb1 b_p1 a_bar vdd vdd pmos_lvt l=20n nfin=3    $ series pull-up of the nor
Nb2 b_p2 mc_bar b_p1 vdd pmos_lvt l=20n nfin=3  $ series pull-up of the nor
Nb3 b_n1 clk b_p2 vdd pmos_lvt l=20n nfin=3     $ clocked pull-up
Nb4 b_n1 a_bar vss vss nmos_lvt l=20n nfin=1    $ parallel pull-down
Nb5 b_n1 mc_bar vss vss nmos_lvt l=20n nfin=1   $ parallel pull-down
Nb6 b_n2 clk vdd vdd pmos_lvt l=20n nfin=1      $ precharge
Nb7 b_n2 b_n1 b_x vss nmos_lvt l=20n nfin=3     $ evaluate, strong against the output dip
Nb8 b_x clk vss vss nmos_lvt l=20n nfin=3       $ evaluate foot
Nb9 b b_n2 vdd vdd pmos_lvt l=20n nfin=2        $ output pull-up, drives the nor of flop A
Nb10 b clk b_y vss nmos_lvt l=20n nfin=2        $ output pull-down
Nb11 b_y b_n2 vss vss nmos_lvt l=20n nfin=2     $ output pull-down

* inverters for flop B and the output
Nc1 a_bar a vdd vdd pmos_lvt l=20n nfin=2       $ a_bar feeds flop B and the output driver
Nc2 a_bar a vss vss nmos_lvt l=20n nfin=2       $ as its pull-up
xc3 vss vdd mc mc_bar INVx1_ASAP7_75t_R          $ plain gate, mc has most of a ring cycle
xc4 vss vdd a_bar out INVx2_ASAP7_75t_R          $ drives the clock of the eight counter flops

* wire loads
Cw1 a vss {0.15f*wire}
Cw2 b vss {0.15f*wire}
Cw3 a_bar vss {0.15f*wire}
Cw4 mc_bar vss {0.15f*wire}
Cw5 a_n1 vss {0.15f*wire}
Cw6 a_n2 vss {0.15f*wire}
Cw7 b_n1 vss {0.15f*wire}
Cw8 b_n2 vss {0.15f*wire}
Cw9 a_p1 vss {0.15f*wire}
Cw10 a_p2 vss {0.15f*wire}
Cw11 a_x vss {0.15f*wire}
Cw12 a_y vss {0.15f*wire}
Cw13 b_p1 vss {0.15f*wire}
Cw14 b_p2 vss {0.15f*wire}
Cw15 b_x vss {0.15f*wire}
Cw16 b_y vss {0.15f*wire}
.ends prescaler
