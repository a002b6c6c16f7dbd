* Tri-state phase-frequency detector
.subckt pfd ref fb up dn vdd vss

* up flip-flop
* X is precharged while ref is low, and the rising edge of ref pulls the
* output node low, which sets up. rst discharges X and ends the pulse.
Nu1 un1 rst vdd vdd pmos_rvt l=20n nfin=2 $ precharge path, off during reset
Nu2 ux ref un1 vdd pmos_rvt l=20n nfin=2 $ precharge while ref is low, same load as fb sees
Nu3 ux rst vss vss nmos_rvt l=20n nfin=2 $ reset discharge
Nu4 uq ux vdd vdd pmos_rvt l=20n nfin=2 $ restores the output node after reset
Nu5 uq ref un2 vss nmos_rvt l=20n nfin=2 $ evaluates on the rising edge of ref
Nu6 un2 ux vss vss nmos_rvt l=20n nfin=2 $ evaluates while X is high
Nu9 uq up vdd vdd pmos_rvt l=60n nfin=1 $ weak keeper, holds the output node high while ref is low
Nu7 up uq vss vss nmos_rvt l=20n nfin=3 $ output driver into the pump gating
Nu8 up uq vdd vdd pmos_rvt l=20n nfin=3 $ output driver

* dn flip-flop, a copy of the up side
Nd1 dn1 rst vdd vdd pmos_rvt l=20n nfin=2 $ as Nu1
Nd2 dx fb dn1 vdd pmos_rvt l=20n nfin=2 $ as Nu2
Nd3 dx rst vss vss nmos_rvt l=20n nfin=2 $ as Nu3
Nd4 dq dx vdd vdd pmos_rvt l=20n nfin=2 $ as Nu4
Nd5 dq fb dn2 vss nmos_rvt l=20n nfin=2 $ as Nu5
Nd6 dn2 dx vss vss nmos_rvt l=20n nfin=2 $ as Nu6
Nd9 dq dn vdd vdd pmos_rvt l=60n nfin=1 $ as Nu9
Nd7 dn dq vss vss nmos_rvt l=20n nfin=3 $ as Nu7
Nd8 dn dq vdd vdd pmos_rvt l=20n nfin=3 $ as Nu8

* reset when both are high
Nr1 both uq vss vss nmos_rvt l=20n nfin=1 $ NOR of the inverted outputs
Nr2 both dq vss vss nmos_rvt l=20n nfin=1 $ NOR
Nr3 both uq rn1 vdd pmos_rvt l=20n nfin=2 $ series pull-up, twice the fins
Nr4 rn1 dq vdd vdd pmos_rvt l=20n nfin=2 $ series pull-up

* reset delay, long enough for the pump to reach full current
Nr5 rd both vss vss nmos_rvt l=40n nfin=1 $ long and narrow for delay
Nr6 rd both vdd vdd pmos_rvt l=40n nfin=1 $ long and narrow for delay
Nr7 rst rd vss vss nmos_rvt l=20n nfin=3 $ drives four reset gates
Nr8 rst rd vdd vdd pmos_rvt l=20n nfin=3 $ drives four reset gates

* wire loads
Cun1 un1 vss {0.15f*wire}
Cux ux vss {0.15f*wire}
Cuq uq vss {0.15f*wire}
Cun2 un2 vss {0.15f*wire}
Cdn1 dn1 vss {0.15f*wire}
Cdx dx vss {0.15f*wire}
Cdq dq vss {0.15f*wire}
Cdn2 dn2 vss {0.15f*wire}
Cup up vss {0.15f*wire}
Cdn dn vss {0.15f*wire}
Cboth both vss {0.15f*wire}
Crn1 rn1 vss {0.15f*wire}
Crd rd vss {0.15f*wire}
Crst rst vss {0.15f*wire}
.ends pfd
