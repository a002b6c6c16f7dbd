* Charge pump with 5-bit current
.subckt pump up dn icp0 icp1 icp2 icp3 icp4 cp_en vp ibias vdd vss

* enable gating
Ngu1 upn up gu1 vss nmos_rvt l=20n nfin=2 $ NAND of up and cp_en, series pull-down
Ngu2 gu1 cp_en vss vss nmos_rvt l=20n nfin=2 $ series pull-down
Ngu3 upn up vdd vdd pmos_rvt l=20n nfin=1 $ parallel pull-up
Ngu4 upn cp_en vdd vdd pmos_rvt l=20n nfin=1 $ parallel pull-up
Ngu5 upg upn vss vss nmos_rvt l=20n nfin=4 $ drives 31 fins of up switches
Ngu6 upg upn vdd vdd pmos_rvt l=20n nfin=4 $ drives 31 fins of up switches
Ngd1 dnx dn gd1 vss nmos_rvt l=20n nfin=2 $ NAND of dn and cp_en, as for up
Ngd2 gd1 cp_en vss vss nmos_rvt l=20n nfin=2 $ series pull-down
Ngd3 dnx dn vdd vdd pmos_rvt l=20n nfin=1 $ parallel pull-up
Ngd4 dnx cp_en vdd vdd pmos_rvt l=20n nfin=1 $ parallel pull-up
Ngd5 dny dnx vss vss nmos_rvt l=20n nfin=2 $ extra stage for the active-low dn gate
Ngd6 dny dnx vdd vdd pmos_rvt l=20n nfin=2 $ extra stage
Ngd7 dng dny vss vss nmos_rvt l=20n nfin=4 $ drives 31 fins of dn switches
Ngd8 dng dny vdd vdd pmos_rvt l=20n nfin=4 $ drives 31 fins of dn switches

* code inversion for the source side
Nci0 icpn0 icp0 vss vss nmos_rvt l=20n nfin=1 $ bit 0 source switch gate
Ncp0 icpn0 icp0 vdd vdd pmos_rvt l=20n nfin=1 $ bit 0 source switch gate
Nci1 icpn1 icp1 vss vss nmos_rvt l=20n nfin=1 $ bit 1 source switch gate
Ncp1 icpn1 icp1 vdd vdd pmos_rvt l=20n nfin=1 $ bit 1 source switch gate
Nci2 icpn2 icp2 vss vss nmos_rvt l=20n nfin=1 $ bit 2 source switch gate
Ncp2 icpn2 icp2 vdd vdd pmos_rvt l=20n nfin=1 $ bit 2 source switch gate
Nci3 icpn3 icp3 vss vss nmos_rvt l=20n nfin=1 $ bit 3 source switch gate
Ncp3 icpn3 icp3 vdd vdd pmos_rvt l=20n nfin=1 $ bit 3 source switch gate
Nci4 icpn4 icp4 vss vss nmos_rvt l=20n nfin=1 $ bit 4 source switch gate
Ncp4 icpn4 icp4 vdd vdd pmos_rvt l=20n nfin=1 $ bit 4 source switch gate

* sink bias from ibias
Nbd ibias ibias bd1 vss nmos_lvt l=60n nfin=8 $ 10 uA on 8 fins, four units of 2.5 uA
Nbc bd1 vdd bd2 vss nmos_rvt l=20n nfin=4 $ replica of the code switch at unit density, rvt as the switch
Nbu bd2 vdd vss vss nmos_lvt l=20n nfin=4 $ replica of the up switch
Cbn ibias vss {50f*cscale} $ holds the mirror gates against switch kickback

* source bias, 10 uA mirrored into a PMOS diode
Nmm pbias ibias mm1 vss nmos_lvt l=60n nfin=8 $ copy of the sink diode, 10 uA
Nmc mm1 vdd mm2 vss nmos_rvt l=20n nfin=4 $ replica of the code switch
Nmu mm2 vdd vss vss nmos_lvt l=20n nfin=4 $ replica switch
Nppd pbias pbias pd1 vdd pmos_lvt l=60n nfin=16 $ 10 uA on 16 fins, same density as the source units
Nppc pd1 vss pd2 vdd pmos_rvt l=20n nfin=8 $ replica of the code switch, rvt at 2 fins a unit
Nppu pd2 vss vdd vdd pmos_lvt l=20n nfin=4 $ replica of the dn switch
Cbp pbias vdd {100f*cscale} $ holds the source gates against switch kickback, twice Cbn for twice the source fins

* current bits
* Each bit switches at the source side: code switch and up or dn switch
* sit between the current source and the rail, so their gate edges do not
* couple into vp.
* The code switches are rvt. An off lvt code switch under an on dn switch
* leaked 0.11 uA at slow, 3.6% of code 1. The PMOS sources run at half the
* density of the sinks, so that both sides match their replicas with vp at
* the vpref of every corner (0.37 V at slow, where vdd - vp is 0.30 V).

* bit 0, 1 units
Nsc0 vp ibias ns0a vss nmos_lvt l=60n nfin=2 $ 1 x 2.5 uA sink
Nsk0 ns0a icp0 ns0b vss nmos_rvt l=20n nfin=1 $ code switch at the replica density
Nsu0 ns0b upg vss vss nmos_lvt l=20n nfin=1 $ up switch at the replica density
Npsc0 vp pbias ps0a vdd pmos_lvt l=60n nfin=4 $ 1 x 2.5 uA source at 0.63 uA a fin
Npsk0 ps0a icpn0 ps0b vdd pmos_rvt l=20n nfin=2 $ code switch, 2 fins a unit to halve its rvt drop
Npsu0 ps0b dng vdd vdd pmos_lvt l=20n nfin=1 $ dn switch

* bit 1, 2 units
Nsc1 vp ibias ns1a vss nmos_lvt l=60n nfin=4 $ 2 x 2.5 uA sink
Nsk1 ns1a icp1 ns1b vss nmos_rvt l=20n nfin=2 $ code switch at the replica density
Nsu1 ns1b upg vss vss nmos_lvt l=20n nfin=2 $ up switch at the replica density
Npsc1 vp pbias ps1a vdd pmos_lvt l=60n nfin=8 $ 2 x 2.5 uA source at 0.63 uA a fin
Npsk1 ps1a icpn1 ps1b vdd pmos_rvt l=20n nfin=4 $ code switch, 2 fins a unit to halve its rvt drop
Npsu1 ps1b dng vdd vdd pmos_lvt l=20n nfin=2 $ dn switch

* bit 2, 4 units
Nsc2 vp ibias ns2a vss nmos_lvt l=60n nfin=8 $ 4 x 2.5 uA sink
Nsk2 ns2a icp2 ns2b vss nmos_rvt l=20n nfin=4 $ code switch at the replica density
Nsu2 ns2b upg vss vss nmos_lvt l=20n nfin=4 $ up switch at the replica density
Npsc2 vp pbias ps2a vdd pmos_lvt l=60n nfin=16 $ 4 x 2.5 uA source at 0.63 uA a fin
Npsk2 ps2a icpn2 ps2b vdd pmos_rvt l=20n nfin=8 $ code switch, 2 fins a unit to halve its rvt drop
Npsu2 ps2b dng vdd vdd pmos_lvt l=20n nfin=4 $ dn switch

* bit 3, 8 units
Nsc3 vp ibias ns3a vss nmos_lvt l=60n nfin=16 $ 8 x 2.5 uA sink
Nsk3 ns3a icp3 ns3b vss nmos_rvt l=20n nfin=8 $ code switch at the replica density
Nsu3 ns3b upg vss vss nmos_lvt l=20n nfin=8 $ up switch at the replica density
Npsc3 vp pbias ps3a vdd pmos_lvt l=60n nfin=32 $ 8 x 2.5 uA source at 0.63 uA a fin
Npsk3 ps3a icpn3 ps3b vdd pmos_rvt l=20n nfin=16 $ code switch, 2 fins a unit to halve its rvt drop
Npsu3 ps3b dng vdd vdd pmos_lvt l=20n nfin=8 $ dn switch

* bit 4, 16 units
Nsc4 vp ibias ns4a vss nmos_lvt l=60n nfin=32 $ 16 x 2.5 uA sink
Nsk4 ns4a icp4 ns4b vss nmos_rvt l=20n nfin=16 $ code switch at the replica density
Nsu4 ns4b upg vss vss nmos_lvt l=20n nfin=16 $ up switch at the replica density
Npsc4 vp pbias ps4a vdd pmos_lvt l=60n nfin=64 $ 16 x 2.5 uA source at 0.63 uA a fin
Npsk4 ps4a icpn4 ps4b vdd pmos_rvt l=20n nfin=32 $ code switch, 2 fins a unit to halve its rvt drop
Npsu4 ps4b dng vdd vdd pmos_lvt l=20n nfin=16 $ dn switch

* wire loads
Cupn upn vss {0.15f*wire}
Cgu1 gu1 vss {0.15f*wire}
Cgd1 gd1 vss {0.15f*wire}
Cupg upg vss {0.15f*wire}
Cdnx dnx vss {0.15f*wire}
Cdny dny vss {0.15f*wire}
Cdng dng vss {0.15f*wire}
Cbd1 bd1 vss {0.15f*wire}
Cbd2 bd2 vss {0.15f*wire}
Cpbias pbias vss {0.15f*wire}
Cmm1 mm1 vss {0.15f*wire}
Cmm2 mm2 vss {0.15f*wire}
Cpd1 pd1 vss {0.15f*wire}
Cpd2 pd2 vss {0.15f*wire}
Cicpn0 icpn0 vss {0.15f*wire}
Cicpn1 icpn1 vss {0.15f*wire}
Cicpn2 icpn2 vss {0.15f*wire}
Cicpn3 icpn3 vss {0.15f*wire}
Cicpn4 icpn4 vss {0.15f*wire}
Cns0a ns0a vss {0.15f*wire}
Cns0b ns0b vss {0.15f*wire}
Cps0a ps0a vss {0.15f*wire}
Cps0b ps0b vss {0.15f*wire}
Cns1a ns1a vss {0.15f*wire}
Cns1b ns1b vss {0.15f*wire}
Cps1a ps1a vss {0.15f*wire}
Cps1b ps1b vss {0.15f*wire}
Cns2a ns2a vss {0.15f*wire}
Cns2b ns2b vss {0.15f*wire}
Cps2a ps2a vss {0.15f*wire}
Cps2b ps2b vss {0.15f*wire}
Cns3a ns3a vss {0.15f*wire}
Cns3b ns3b vss {0.15f*wire}
Cps3a ps3a vss {0.15f*wire}
Cps3b ps3b vss {0.15f*wire}
Cns4a ns4a vss {0.15f*wire}
Cns4b ns4b vss {0.15f*wire}
Cps4a ps4a vss {0.15f*wire}
Cps4b ps4b vss {0.15f*wire}
Cvp vp vss {0.15f*wire}
.ends pump
