* bias
* Every resistor of a reference here is a scaled copy of the proportional
* resistor in prop (R = 5k*{rscale}), so each reference current follows 1/R.
.subckt bias bias_fast ibias vbp vbg vpref vdd vss

* PTAT share
* A constant-gm core in weak inversion, I = n*Vt*ln(3)/R, about +0.36%/K.
Nn1 ng ng vss vss nmos_lvt l=40n nfin=16        $ diode, 0.45 uA a fin, deep enough in weak inversion that I follows T/R at every process
Nn2 pg ng src vss nmos_lvt l=40n nfin=48        $ 3x N1 sets delta-Vgs = I*rref
Rref src vss {5k*rscale}                        $ copy of the prop R, 1:1
Np3 pg pg vdd vdd pmos_lvt l=40n nfin=8         $ mirror diode, low Vsg for 0.665 V headroom
Np4 ng pg vdd vdd pmos_lvt l=40n nfin=8         $ matches Np3, Vsd close to Np3
Cng ng vss {200f*cscale}                        $ quiets the core gates, filters mirror noise
Cpg pg vdd {200f*cscale}                        $ same filter on the PMOS gates

* PTAT start-up
* Nst pulls pg down and ng up while the core carries no current, and is cut
* off once Nsense pulls st below ng.
Rst vdd st {200k*rscale}                        $ weak pull-up, 3.5 uA at most
Nsense st ng vss vss nmos_lvt l=40n nfin=32     $ twice N1, sinks twice what Rst gives
Nst pg st ng vss nmos_lvt l=40n nfin=2          $ injects start-up current, off in operation

* Vgs share
* Nvf holds the gate voltage of Nvn across Rvgs, so this share is Vgs/R and
* falls with temperature, about -0.2%/K.
Nvn vdrive vgs vss vss nmos_lvt l=40n nfin=64   $ weak inversion, where Vgs falls fastest with temperature
Rvgs vgs vss {20k*rscale}                       $ 4x the prop R, 11 uA at tt
Nvf vmirror vdrive vgs vss nmos_slvt l=20n nfin=64 $ follower, low threshold so vdrive leaves 0.19 V to Nvm at ss, -40 C
Nvd vmirror vmirror vdd vdd pmos_lvt l=40n nfin=8 $ mirror diode, the PTAT core's density
Nvm vdrive vmirror vdd vdd pmos_lvt l=40n nfin=8 $ 1:1 load of Nvn
Cvm vmirror vdd {200f*cscale}                   $ filters the mirror gates, keeps the loop's second pole low

* Vgs start-up
Rvst vdd vstart {200k*rscale}                   $ weak pull-up, 3.5 uA at most
Nvsense vstart vgs vss vss nmos_lvt l=40n nfin=128 $ twice Nvn, sinks far more than Rvst gives
Nvst vmirror vstart vgs vss nmos_lvt l=40n nfin=2 $ pulls vmirror down and vgs up from zero current, off in operation

* summed reference
* The shares are weighted 9:10 in mirror fins, so the sum rises about
* +0.04%/K, where the oscillator at fixed codes drifts least: the ring
* slows as it warms at fixed current, its frequency rises faster than its
* current, and the transconductor's current follows T/R.
Nsp sum pg vdd vdd pmos_lvt l=40n nfin=9        $ PTAT share, 8.2 uA at tt
Nsv sum vmirror vdd vdd pmos_lvt l=40n nfin=10  $ Vgs share, 13.8 uA at tt
Nsd sum sum vss vss nmos_lvt l=40n nfin=16      $ diode of the sum, 22 uA
Csum sum vss {200f*cscale}                      $ quiets the sum's mirror gates

* DAC diode
* The DAC unit, ibias and every slice are mirror ratios of the sum, so Icp
* tracks the DAC unit.
Nnbp diode sum vss vss nmos_lvt l=40n nfin=31   $ 31/16 of the sum, 43 uA, for 1 uA a DAC fin
Npbp diode diode vdd vdd pmos_lvt l=80n nfin=44 $ DAC fins, about 1 uA a fin; twice the DAC density of current, so the DAC gates' leakage through Rf moves it half as much
Npib ibias diode vdd vdd pmos_lvt l=80n nfin=10 $ ibias, 10 uA at the DAC density

* gate-line filter
* Rf and Cf low-pass the DAC gates at 6.4 kHz, 10 kHz with R and C -20%.
* The gate leakage of the DAC fins, about 2 nA for 1,570 fins at 125 C, drops
* across Rf, so vbp sits 0.1 mV (25 C) to 0.3 mV (125 C) above the diode in
* tracking and moves by that over about 25 us when the bypass opens.
Rf diode vbp {125k*rscale}                      $ leakage drop against corner; the drop falls only as Cf grows
Cf vbp vdd {200p*cscale}                        $ to vdd, so the DAC gates follow the supply above the corner

* bias_fast drive
Nin bias_slow bias_fast vss vss nmos_lvt l=20n nfin=2 $ local inverse of bias_fast
Nip bias_slow bias_fast vdd vdd pmos_lvt l=20n nfin=2 $ local inverse of bias_fast
Non bias_on bias_slow vss vss nmos_lvt l=20n nfin=4 $ buffered bias_fast
Nop bias_on bias_slow vdd vdd pmos_lvt l=20n nfin=4 $ buffered bias_fast

* settling timer
* Ct rises with vdd and is then discharged by one fin of the sum's mirror,
* so the timer runs only once the references are up and its time follows
* C/I as the line's slew does: the wide bypass opens 117 to 296 ns after
* the release over the corners and R, C +-20%. The timer is not reset when
* bias_fast falls, since the filter then stays in.
Rtr vdd timer {20meg*rscale}                    $ holds the timer high while bias_fast is low, 35 nA against the sink's 1.4 uA
Nten timer bias_on tsink vss nmos_lvt l=20n nfin=2 $ runs the timer while bias_fast is high
Nts tsink sum vss vss nmos_lvt l=40n nfin=1     $ 1/16 of the sum's diode, 1.4 uA at tt
Ct timer vdd {0.6p*cscale}                      $ to vdd, so the timer starts high as vdd ramps
Nt1n timer_n timer vss vss nmos_lvt l=20n nfin=2 $ squares the timer
Nt1p timer_n timer vdd vdd pmos_lvt l=20n nfin=2 $ squares the timer
Nt2n running timer_n vss vss nmos_lvt l=20n nfin=2 $ high while the timer runs
Nt2p running timer_n vdd vdd pmos_lvt l=20n nfin=2 $ high while the timer runs
Nwn1 wide_off running wide_mid vss nmos_lvt l=20n nfin=4 $ nand of running and bias_on; running on top, since the other order left a floating node that stopped the transient
Nwn2 wide_mid bias_on vss vss nmos_lvt l=20n nfin=4 $ series pair of the nand
Nwp1 wide_off bias_on vdd vdd pmos_lvt l=20n nfin=2 $ pull-up of the nand
Nwp2 wide_off running vdd vdd pmos_lvt l=20n nfin=2 $ pull-up of the nand
Nwin wide_on wide_off vss vss nmos_lvt l=20n nfin=4 $ drives the wide bypass NMOS
Nwip wide_on wide_off vdd vdd pmos_lvt l=20n nfin=4 $ drives the wide bypass NMOS

* bypass
* The wide gate carries the slew of Cf from a cold start and opens on the
* timer, while the slices still hold the line through the narrow gate and
* remove its charge long before the wait ends. The narrow gate, a fifth of
* the wide one, opens when bias_fast falls and steps the line by under one
* fine code. The PMOS half of each gate is sized so that the two halves'
* charges cancel: 5/8 of the NMOS half in the wide one, and 3/4 in the
* narrow one, which left the step within 0.25 code at tt, slow and fast.
Nbyn diode wide_on vbp vss nmos_slvt l=20n nfin=400 $ with Nbyp about 20 ohm, well under the slices' 1/gm
Nbyp diode wide_off vbp vdd pmos_slvt l=20n nfin=250 $ 5/8 of Nbyn
Nbsn diode bias_on vbp vss nmos_slvt l=20n nfin=80 $ about 100 ohm with Nbsp, a few times the slices' 1/gm
Nbsp diode bias_slow vbp vdd pmos_slvt l=20n nfin=60 $ 3/4 of Nbsn

* slice timing
* The slices turn off about 10 ns after the narrow bypass opens, so their
* switching charge lands on the diode node, not on Cf.
Rsd bias_on slice_late {100k*rscale}            $ 10 ns delay with Csd
Csd slice_late vdd {100f*cscale}                $ to vdd, so the slices are on while vdd ramps
Nsan slice_off slice_late vss vss nmos_lvt l=20n nfin=2 $ squares the delayed edge
Nsap slice_off slice_late vdd vdd pmos_lvt l=20n nfin=2 $ squares the delayed edge
Nsbn slice_on slice_off vss vss nmos_lvt l=20n nfin=4 $ drives the slice switches
Nsbp slice_on slice_off vdd vdd pmos_lvt l=20n nfin=4 $ drives the slice switches

* slices
* While bias_fast is high, sixty slices at the density of Npbp and Nnbp
* drive the diode node, so Cf settles to 0.004% within the 384 ns wait, and
* they add no offset of their own to the line. Each off switch keeps its
* gate below both channel ends, since an off device at Vgs = 0 leaks up to
* 30 nA a fin at 125 C, and a nanoampere into the diode node moves the DAC
* current by about one fine code.
* The slices draw 2.3 to 3.5 mA, so stopping them at once would step vdd
* by millivolts through the supply's resistance, and the DACs' output
* conductance would turn that into up to 80 fine codes. Once they are cut
* from the diode node, their gates fade through Rfade and Cfade over about
* 200 us instead, so the DAC current drifts by that amount while the loop
* tracks it, and moves by about 0.2 code in the first 100 ns.
Nslp slice slice vdd vdd pmos_lvt l=80n nfin=2640 $ 60x Npbp, its own diode so that no slice gate hangs on the diode node
Nsld slice slice_on diode vss nmos_slvt l=20n nfin=600 $ NMOS alone, held off at -0.4 V against the diode node
Nsln slice sgate vss vss nmos_lvt l=40n nfin=1860 $ 60x Nnbp
Nsgp sgate slice_off sum vdd pmos_slvt l=20n nfin=20 $ PMOS alone, held off at +0.4 V against the sum; wide, so that Cfade follows the sum within the wait
Nsgoff sgate slice_off fade vss nmos_sram l=40n nfin=2 $ low-leakage switch into the fade, 30 pA from the sum while on
Rfade fade vss {100meg*rscale}                  $ fade time constant with Cfade, 200 us
Cfade sgate vss {2p*cscale}                     $ holds the slices' gates as they fade

* gm reference for the transconductor
* A constant-gm core of pmos_sram devices at the current density of Ngm,
* with Rq a copy of the prop R, so gm of Ngm is a fixed multiple of 1/R at
* every corner. Npsn, at the same inversion, takes 4.9x the core current
* and sets vpref, so Ngm sits at that density as well.
Nq1 qg qg vdd vdd pmos_sram l=80n nfin=112       $ unit device, 12.6 uA at K = 8, 0.11 uA a fin at 80 nm, the inversion of 0.22 uA a fin at 40 nm; 4x the area of 56 fins at 40 nm, 0.95 mV a sigma
Nq2 qd qg qs vdd pmos_sram l=80n nfin=896        $ K = 8 at Nq1's length: 3x the drop on Rq (ln 8 against ln 2), so an offset or mirror error weighs a third as much
Rq vdd qs {5k*rscale}                            $ copy of the prop R, 1:1
Nqd qd qd vss vss nmos_lvt l=1u nfin=48          $ mirror diode, long for area (0.41 mV a sigma) and at 0.26 uA a fin, so qd sits near qg: Nq2 then has the Vsd of Nq1 and Nqm the Vds of Nqd, and DIBL cancels in both pairs
Nqm qg qd vss vss nmos_lvt l=1u nfin=48          $ matches Nqd
Cqg qg vdd {50f*cscale}                          $ quiets the core gates, small for a quick start
Cqd qd vss {50f*cscale}                          $ same filter on the NMOS gates

* start-up of the gm reference
* Nqst pulls qg down and qd up while the core carries no current, and is
* cut off once Nqsense pulls stq below qd.
Rstq vdd stq {200k*rscale}                       $ weak pull-up, 3.5 uA at most
Nqsense stq qd vss vss nmos_lvt l=40n nfin=8     $ at qd near 0.37 V sinks far more than Rstq gives
Nqst qg stq qd vss nmos_lvt l=40n nfin=2         $ injects start-up current, off in operation

* vpref, the far end of R
* The transconductor mirrors Npsn, whose gate is vpref. Nfol closes a loop
* that holds vpref where Npsn carries 4.9x the core current from Nnpr, so the
* current through R lands in Nfol and vpref moves by 7 to 41 ohm times it.
Nnpr sense qd vss vss nmos_lvt l=1u nfin=236      $ 4.9x Nqd at its length, 64 uA for Npsn
Npsn sense vpref vdd vdd pmos_sram l=40n nfin=240 $ Ngm's density at 64 uA, 3x the fins and current of 80 at 21 uA: its offset (0.91 mV a sigma) moves gm directly, as Ngm's own does
Nfol vdd sense vpref vss nmos_slvt l=20n nfin=128 $ wide and low threshold, so Npsn keeps 0.15 V of Vds at slow
Nnfs vpref ng vss vss nmos_lvt l=40n nfin=132   $ 60 uA, well above the current of R in lock, so Nfol never turns off
Cpr vpref vdd {2p*cscale}                       $ holds vpref above the loop's bandwidth

* vbg, 20 uA
Nnbg vbg ng vss vss nmos_lvt l=40n nfin=48      $ 3x N1, 22 uA
Npbg vbg vbg vdd vdd pmos_lvt l=40n nfin=4      $ reference PMOS that prop mirrors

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
Cw14 vgs vss {0.15f*wire}
Cw15 vdrive vss {0.15f*wire}
Cw16 vmirror vss {0.15f*wire}
Cw17 vstart vss {0.15f*wire}
Cw18 sum vss {0.15f*wire}
Cw19 diode vss {0.15f*wire}
Cw20 bias_fast vss {0.15f*wire}
Cw21 bias_slow vss {0.15f*wire}
Cw22 bias_on vss {0.15f*wire}
Cw23 slice_late vss {0.15f*wire}
Cw24 slice_off vss {0.15f*wire}
Cw25 slice_on vss {0.15f*wire}
Cw26 slice vss {0.15f*wire}
Cw27 sgate vss {0.15f*wire}
Cw28 timer vss {0.15f*wire}
Cw29 timer_n vss {0.15f*wire}
Cw30 running vss {0.15f*wire}
Cw31 wide_on vss {0.15f*wire}
Cw32 wide_off vss {0.15f*wire}
Cw33 wide_mid vss {0.15f*wire}
Cw34 tsink vss {0.15f*wire}
Cw35 fade vss {0.15f*wire}
.ends bias
