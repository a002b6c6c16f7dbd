* counter
.subckt counter clk p0 p1 p2 p3 s0 s1 s2 mc fb vdd vss

* reload, every count bit through the same gate so a changing code is taken at one instant;
* the weak pull-up and strong pull-down bring the flop's setup for a rising and a falling code bit together
Na1 va1 load vdd vdd pmos_lvt l=40n nfin=1      $ da = ~(load*p0 + pq0b), long: slows the rising d
Na2 va1 p0 vdd vdd pmos_lvt l=40n nfin=1        $ long, slows the rising d like the rest of the stage
Na3 da pq0b va1 vdd pmos_lvt l=40n nfin=1       $ long, slows the rising d like the rest of the stage
Na4 da load na1 vss nmos_lvt l=20n nfin=2        $ 2 fins: speeds the falling d
Na5 na1 p0 vss vss nmos_lvt l=20n nfin=2        $ 2 fins, speeds the falling d like the rest of the stage
Na6 da pq0b vss vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Xa da clk pq0 vdd vss counter_flop

Nb1 vb1 load vdd vdd pmos_lvt l=40n nfin=1      $ db, same gate as da
Nb2 vb1 p1 vdd vdd pmos_lvt l=40n nfin=1        $ long, slows the rising d like the rest of the stage
Nb3 db dec1 vb1 vdd pmos_lvt l=40n nfin=1       $ long, slows the rising d like the rest of the stage
Nb4 db load nb1 vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Nb5 nb1 p1 vss vss nmos_lvt l=20n nfin=2        $ 2 fins, speeds the falling d like the rest of the stage
Nb6 db dec1 vss vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Xb db clk pq1 vdd vss counter_flop

Nc1 vc1 load vdd vdd pmos_lvt l=40n nfin=1      $ dc, same gate as da
Nc2 vc1 p2 vdd vdd pmos_lvt l=40n nfin=1        $ long, slows the rising d like the rest of the stage
Nc3 dc dec2 vc1 vdd pmos_lvt l=40n nfin=1       $ long, slows the rising d like the rest of the stage
Nc4 dc load nc1 vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Nc5 nc1 p2 vss vss nmos_lvt l=20n nfin=2        $ 2 fins, speeds the falling d like the rest of the stage
Nc6 dc dec2 vss vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Xc dc clk pq2 vdd vss counter_flop

Nd1 vd1 load vdd vdd pmos_lvt l=40n nfin=1      $ dd, same gate as da
Nd2 vd1 p3 vdd vdd pmos_lvt l=40n nfin=1        $ long, slows the rising d like the rest of the stage
Nd3 dd dec3 vd1 vdd pmos_lvt l=40n nfin=1       $ long, slows the rising d like the rest of the stage
Nd4 dd load nd1 vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Nd5 nd1 p3 vss vss nmos_lvt l=20n nfin=2        $ 2 fins, speeds the falling d like the rest of the stage
Nd6 dd dec3 vss vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Xd dd clk pq3 vdd vss counter_flop

Ne1 ve1 load vdd vdd pmos_lvt l=40n nfin=1      $ de, same gate as da
Ne2 ve1 s0 vdd vdd pmos_lvt l=40n nfin=1        $ long, slows the rising d like the rest of the stage
Ne3 de sdec0 ve1 vdd pmos_lvt l=40n nfin=1      $ long, slows the rising d like the rest of the stage
Ne4 de load ne1 vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Ne5 ne1 s0 vss vss nmos_lvt l=20n nfin=2        $ 2 fins, speeds the falling d like the rest of the stage
Ne6 de sdec0 vss vss nmos_lvt l=20n nfin=2      $ 2 fins, speeds the falling d like the rest of the stage
Xe de clk sq0 vdd vss counter_flop

Nf1 vf1 load vdd vdd pmos_lvt l=40n nfin=1      $ df, same gate as da
Nf2 vf1 s1 vdd vdd pmos_lvt l=40n nfin=1        $ long, slows the rising d like the rest of the stage
Nf3 df sdec1 vf1 vdd pmos_lvt l=40n nfin=1      $ long, slows the rising d like the rest of the stage
Nf4 df load nf1 vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Nf5 nf1 s1 vss vss nmos_lvt l=20n nfin=2        $ 2 fins, speeds the falling d like the rest of the stage
Nf6 df sdec1 vss vss nmos_lvt l=20n nfin=2      $ 2 fins, speeds the falling d like the rest of the stage
Xf df clk sq1 vdd vss counter_flop

Ng1 vg1 load vdd vdd pmos_lvt l=40n nfin=1      $ dg, same gate as da
Ng2 vg1 s2 vdd vdd pmos_lvt l=40n nfin=1        $ long, slows the rising d like the rest of the stage
Ng3 dg sdec2 vg1 vdd pmos_lvt l=40n nfin=1      $ long, slows the rising d like the rest of the stage
Ng4 dg load ng1 vss nmos_lvt l=20n nfin=2       $ 2 fins, speeds the falling d like the rest of the stage
Ng5 ng1 s2 vss vss nmos_lvt l=20n nfin=2        $ 2 fins, speeds the falling d like the rest of the stage
Ng6 dg sdec2 vss vss nmos_lvt l=20n nfin=2      $ 2 fins, speeds the falling d like the rest of the stage
Xg dg clk sq2 vdd vss counter_flop

* P count down, dec = pq - 1 bit by bit (0 at the reload state pq = 1)
Np1 vp1 pq1 vdd vdd pmos_lvt l=20n nfin=1       $ dec1 = xnor(pq1, pq0) = ~(pq1*pq0b + pq1b*pq0), minimum
Np2 vp1 pq0b vdd vdd pmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Np3 dec1 pq1b vp1 vdd pmos_lvt l=20n nfin=1     $ minimum, half-rate logic
Np4 dec1 pq0 vp1 vdd pmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Np5 dec1 pq1 np1 vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Np6 np1 pq0b vss vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Np7 dec1 pq1b np2 vss nmos_lvt l=20n nfin=1     $ minimum, half-rate logic
Np8 np2 pq0 vss vss nmos_lvt l=20n nfin=1       $ minimum, half-rate logic

Nq1 vq1 pq2 vdd vdd pmos_lvt l=20n nfin=1       $ dec2 = ~(pq2*pq1b*pq0b + pq2b*(pq1 + pq0)), minimum
Nq2 vq1 pq1b vdd vdd pmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nq3 vq1 pq0b vdd vdd pmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nq4 dec2 pq2b vq1 vdd pmos_lvt l=20n nfin=1     $ minimum, half-rate logic
Nq5 vq2 pq1 vq1 vdd pmos_lvt l=20n nfin=1       $ minimum, half-rate logic
Nq6 dec2 pq0 vq2 vdd pmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nq7 dec2 pq2 nq1 vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nq8 nq1 pq1b nq2 vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nq9 nq2 pq0b vss vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nq10 dec2 pq2b nq3 vss nmos_lvt l=20n nfin=1    $ minimum, half-rate logic
Nq11 nq3 pq1 vss vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nq12 nq3 pq0 vss vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic

Nr1 vr1 pq3 vdd vdd pmos_lvt l=20n nfin=1       $ dec3 = xnor(pq3, borrow_b) = ~(pq3*borrow + pq3b*borrow_b), minimum
Nr2 vr1 borrow vdd vdd pmos_lvt l=20n nfin=1    $ minimum, half-rate logic
Nr3 dec3 pq3b vr1 vdd pmos_lvt l=20n nfin=1     $ minimum, half-rate logic
Nr4 dec3 borrow_b vr1 vdd pmos_lvt l=20n nfin=1 $ minimum, half-rate logic
Nr5 dec3 pq3 nr1 vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nr6 nr1 borrow vss vss nmos_lvt l=20n nfin=1    $ minimum, half-rate logic
Nr7 dec3 pq3b nr2 vss nmos_lvt l=20n nfin=1     $ minimum, half-rate logic
Nr8 nr2 borrow_b vss vss nmos_lvt l=20n nfin=1  $ minimum, half-rate logic

* S count down, stops at 0
Ns1 vs1 sq1b vdd vdd pmos_lvt l=20n nfin=1      $ sdec0 = ~(sq1b*sq2b + sq0), minimum
Ns2 vs1 sq2b vdd vdd pmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Ns3 sdec0 sq0 vs1 vdd pmos_lvt l=20n nfin=1     $ minimum, half-rate logic
Ns4 sdec0 sq1b ns1 vss nmos_lvt l=20n nfin=1    $ minimum, half-rate logic
Ns5 ns1 sq2b vss vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Ns6 sdec0 sq0 vss vss nmos_lvt l=20n nfin=1     $ minimum, half-rate logic

Nt1 vt1 sq1 vdd vdd pmos_lvt l=20n nfin=1       $ sdec1_b = ~(sq1*sq0 + sq2*sq1b*sq0b), minimum
Nt2 vt1 sq0 vdd vdd pmos_lvt l=20n nfin=1       $ minimum, half-rate logic
Nt3 sdec1_b sq2 vt1 vdd pmos_lvt l=20n nfin=1   $ minimum, half-rate logic
Nt4 sdec1_b sq1b vt1 vdd pmos_lvt l=20n nfin=1  $ minimum, half-rate logic
Nt5 sdec1_b sq0b vt1 vdd pmos_lvt l=20n nfin=1  $ minimum, half-rate logic
Nt6 sdec1_b sq1 nt1 vss nmos_lvt l=20n nfin=1   $ minimum, half-rate logic
Nt7 nt1 sq0 vss vss nmos_lvt l=20n nfin=1       $ minimum, half-rate logic
Nt8 sdec1_b sq2 nt2 vss nmos_lvt l=20n nfin=1   $ minimum, half-rate logic
Nt9 nt2 sq1b nt3 vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nt10 nt3 sq0b vss vss nmos_lvt l=20n nfin=1     $ minimum, half-rate logic
Nt11 sdec1 sdec1_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nt12 sdec1 sdec1_b vss vss nmos_lvt l=20n nfin=1 $ minimum, half-rate logic

Nu1 vu1 sq1b vdd vdd pmos_lvt l=20n nfin=1      $ sdec2 = ~(sq1b*sq0b + sq2b), minimum
Nu2 vu1 sq0b vdd vdd pmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nu3 sdec2 sq2b vu1 vdd pmos_lvt l=20n nfin=1    $ minimum, half-rate logic
Nu4 sdec2 sq1b nu1 vss nmos_lvt l=20n nfin=1    $ minimum, half-rate logic
Nu5 nu1 sq0b vss vss nmos_lvt l=20n nfin=1      $ minimum, half-rate logic
Nu6 sdec2 sq2b vss vss nmos_lvt l=20n nfin=1    $ minimum, half-rate logic

* feedback flop, high for the first prescaler cycle of each period; fb_q low after a high
* cycle so that P = 1, which reloads every cycle, still gives fb edges
Xh load_b clk fb_q vdd vss counter_flop

* complements and decodes
Ni1 pq0b pq0 vdd vdd pmos_lvt l=20n nfin=1      $ complements for the next-state logic, minimum
Ni2 pq0b pq0 vss vss nmos_lvt l=20n nfin=1      $ minimum
Ni3 pq1b pq1 vdd vdd pmos_lvt l=20n nfin=1      $ minimum
Ni4 pq1b pq1 vss vss nmos_lvt l=20n nfin=1      $ minimum
Ni5 pq2b pq2 vdd vdd pmos_lvt l=20n nfin=1      $ minimum
Ni6 pq2b pq2 vss vss nmos_lvt l=20n nfin=1      $ minimum
Ni7 pq3b pq3 vdd vdd pmos_lvt l=20n nfin=1      $ minimum
Ni8 pq3b pq3 vss vss nmos_lvt l=20n nfin=1      $ minimum
Ni9 sq0b sq0 vdd vdd pmos_lvt l=20n nfin=1      $ minimum
Ni10 sq0b sq0 vss vss nmos_lvt l=20n nfin=1     $ minimum
Ni11 sq1b sq1 vdd vdd pmos_lvt l=20n nfin=1     $ minimum
Ni12 sq1b sq1 vss vss nmos_lvt l=20n nfin=1     $ minimum
Ni13 sq2b sq2 vdd vdd pmos_lvt l=20n nfin=1     $ minimum
Ni14 sq2b sq2 vss vss nmos_lvt l=20n nfin=1     $ minimum

Nj1 vj1 pq3 vdd vdd pmos_lvt l=20n nfin=2       $ load = nor(pq3, pq2, pq1, pq0b), 2 fins for the four-high stack
Nj2 vj2 pq2 vj1 vdd pmos_lvt l=20n nfin=2       $ 2 fins for the four-high stack
Nj3 vj3 pq1 vj2 vdd pmos_lvt l=20n nfin=2       $ 2 fins for the four-high stack
Nj4 load pq0b vj3 vdd pmos_lvt l=20n nfin=2     $ 2 fins for the four-high stack
Nj5 load pq3 vss vss nmos_lvt l=20n nfin=1      $ minimum, parallel pull-down
Nj6 load pq2 vss vss nmos_lvt l=20n nfin=1      $ minimum, parallel pull-down
Nj7 load pq1 vss vss nmos_lvt l=20n nfin=1      $ minimum, parallel pull-down
Nj8 load pq0b vss vss nmos_lvt l=20n nfin=1     $ minimum, parallel pull-down
Nj9 load_b load vdd vdd pmos_lvt l=20n nfin=1   $ load_b = nand(load, fb_m), feedback flop input, minimum
Nj10 load_b fb_m vdd vdd pmos_lvt l=20n nfin=1  $ minimum
Nj11 load_b load vj4 vss nmos_lvt l=20n nfin=1  $ minimum, half-rate logic
Nj12 vj4 fb_m vss vss nmos_lvt l=20n nfin=1     $ minimum, half-rate logic

Nk1 vk1 pq2 vdd vdd pmos_lvt l=20n nfin=1       $ borrow = nor(pq2, pq1, pq0), minimum
Nk2 vk2 pq1 vk1 vdd pmos_lvt l=20n nfin=1       $ minimum
Nk3 borrow pq0 vk2 vdd pmos_lvt l=20n nfin=1    $ minimum
Nk4 borrow pq2 vss vss nmos_lvt l=20n nfin=1    $ minimum
Nk5 borrow pq1 vss vss nmos_lvt l=20n nfin=1    $ minimum
Nk6 borrow pq0 vss vss nmos_lvt l=20n nfin=1    $ minimum
Nk7 borrow_b borrow vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nk8 borrow_b borrow vss vss nmos_lvt l=20n nfin=1 $ minimum

* modulus control, high while the S count is not 0
Nm1 vm1 sq2 vdd vdd pmos_lvt l=20n nfin=2       $ mc_b = nor(sq2, sq1, sq0), 2 fins: mc is due within a ring cycle
Nm2 vm2 sq1 vm1 vdd pmos_lvt l=20n nfin=2       $ 2 fins for the three-high stack
Nm3 mc_b sq0 vm2 vdd pmos_lvt l=20n nfin=2      $ 2 fins for the three-high stack
Nm4 mc_b sq2 vss vss nmos_lvt l=20n nfin=1      $ minimum, parallel pull-down
Nm5 mc_b sq1 vss vss nmos_lvt l=20n nfin=1      $ minimum, parallel pull-down
Nm6 mc_b sq0 vss vss nmos_lvt l=20n nfin=1      $ minimum, parallel pull-down
Nm7 mc mc_b vdd vdd pmos_lvt l=20n nfin=1       $ drives one inverter in the prescaler
Nm8 mc mc_b vss vss nmos_lvt l=20n nfin=1       $ as its pull-up

* feedback driver, about three INVx4 inputs
Nn1 fb_m fb_q vdd vdd pmos_lvt l=20n nfin=3     $ drives the INVx4 input, light on the dynamic flop output
Nn2 fb_m fb_q vss vss nmos_lvt l=20n nfin=3     $ as its pull-up
xn3 vss vdd fb_m fb INVx4_ASAP7_75t_R            $ three INVx4 inputs with edges near 10 ps

* wire loads
Cw1 va1 vss {0.15f*wire}
Cw2 load vss {0.15f*wire}
Cw3 da vss {0.15f*wire}
Cw4 pq0b vss {0.15f*wire}
Cw5 na1 vss {0.15f*wire}
Cw6 pq0 vss {0.15f*wire}
Cw7 vb1 vss {0.15f*wire}
Cw8 db vss {0.15f*wire}
Cw9 dec1 vss {0.15f*wire}
Cw10 nb1 vss {0.15f*wire}
Cw11 pq1 vss {0.15f*wire}
Cw12 vc1 vss {0.15f*wire}
Cw13 dc vss {0.15f*wire}
Cw14 dec2 vss {0.15f*wire}
Cw15 nc1 vss {0.15f*wire}
Cw16 pq2 vss {0.15f*wire}
Cw17 vd1 vss {0.15f*wire}
Cw18 dd vss {0.15f*wire}
Cw19 dec3 vss {0.15f*wire}
Cw20 nd1 vss {0.15f*wire}
Cw21 pq3 vss {0.15f*wire}
Cw22 ve1 vss {0.15f*wire}
Cw23 de vss {0.15f*wire}
Cw24 sdec0 vss {0.15f*wire}
Cw25 ne1 vss {0.15f*wire}
Cw26 sq0 vss {0.15f*wire}
Cw27 vf1 vss {0.15f*wire}
Cw28 df vss {0.15f*wire}
Cw29 sdec1 vss {0.15f*wire}
Cw30 nf1 vss {0.15f*wire}
Cw31 sq1 vss {0.15f*wire}
Cw32 vg1 vss {0.15f*wire}
Cw33 dg vss {0.15f*wire}
Cw34 sdec2 vss {0.15f*wire}
Cw35 ng1 vss {0.15f*wire}
Cw36 sq2 vss {0.15f*wire}
Cw37 vp1 vss {0.15f*wire}
Cw38 pq1b vss {0.15f*wire}
Cw39 np1 vss {0.15f*wire}
Cw40 np2 vss {0.15f*wire}
Cw41 vq1 vss {0.15f*wire}
Cw42 pq2b vss {0.15f*wire}
Cw43 vq2 vss {0.15f*wire}
Cw44 nq1 vss {0.15f*wire}
Cw45 nq2 vss {0.15f*wire}
Cw46 nq3 vss {0.15f*wire}
Cw47 vr1 vss {0.15f*wire}
Cw48 borrow vss {0.15f*wire}
Cw49 pq3b vss {0.15f*wire}
Cw50 borrow_b vss {0.15f*wire}
Cw51 nr1 vss {0.15f*wire}
Cw52 nr2 vss {0.15f*wire}
Cw53 vs1 vss {0.15f*wire}
Cw54 sq1b vss {0.15f*wire}
Cw55 sq2b vss {0.15f*wire}
Cw56 ns1 vss {0.15f*wire}
Cw57 vt1 vss {0.15f*wire}
Cw58 sdec1_b vss {0.15f*wire}
Cw59 sq0b vss {0.15f*wire}
Cw60 nt1 vss {0.15f*wire}
Cw61 nt2 vss {0.15f*wire}
Cw62 nt3 vss {0.15f*wire}
Cw63 vu1 vss {0.15f*wire}
Cw64 nu1 vss {0.15f*wire}
Cw65 load_b vss {0.15f*wire}
Cw66 fb_q vss {0.15f*wire}
Cw67 vj1 vss {0.15f*wire}
Cw68 vj2 vss {0.15f*wire}
Cw69 vj3 vss {0.15f*wire}
Cw70 vk1 vss {0.15f*wire}
Cw71 vk2 vss {0.15f*wire}
Cw72 vm1 vss {0.15f*wire}
Cw73 vm2 vss {0.15f*wire}
Cw74 mc_b vss {0.15f*wire}
Cw75 fb_m vss {0.15f*wire}
Cw76 vj4 vss {0.15f*wire}
.ends counter

* TSPC flop, q = not d at the rising edge
.subckt counter_flop d clk q vdd vss
N1 p d vdd vdd pmos_lvt l=20n nfin=1            $ input stage, static d so no charge sharing onto n1
N2 n1 clk p vdd pmos_lvt l=20n nfin=1           $ clocked pull-up, as the input device
N3 n1 d vss vss nmos_lvt l=20n nfin=1           $ minimum pull-down of the input stage
N4 n2 clk vdd vdd pmos_lvt l=20n nfin=1         $ precharge, a whole ring cycle to do it
N5 n2 n1 x vss nmos_lvt l=20n nfin=2            $ evaluate, fast so a held-high q barely dips
N6 x clk vss vss nmos_lvt l=20n nfin=2          $ evaluate foot, as the evaluate device
N7 q n2 vdd vdd pmos_lvt l=20n nfin=1           $ output, drives a few minimum gates
N8 q clk y vss nmos_lvt l=40n nfin=1            $ long: a weak pull-down keeps the dip of a held-high q small
N9 y n2 vss vss nmos_lvt l=20n nfin=1           $ minimum, in series with the long device
Cw1 p vss {0.15f*wire}
Cw2 n1 vss {0.15f*wire}
Cw3 n2 vss {0.15f*wire}
Cw4 x vss {0.15f*wire}
Cw5 y vss {0.15f*wire}
.ends counter_flop
