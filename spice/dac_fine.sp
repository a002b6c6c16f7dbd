* dac_fine
* A local mirror takes the current of 120 vbp fins into 4500 fins, so vbpf sets
* about 26.7 nA a fin and one LSB is three fins, 0.08 vbp fin. The full span
* (1023 LSB) equals 81.8 vbp fins, about two band units of 40 fins.
.subckt dac_fine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbp vring vdd vss

* local bias
* The mirror sits after the filter on vbp, so its own noise reaches the ring
* unfiltered. It runs at 120 uA, about 1.5 times the full span, so that its
* share of the ring noise stays small: that share falls as 1/sqrt(current).
Nref mref vbp vdd vdd pmos_lvt l=80n nfin=120      $ 120 vbp fins, about 120 uA
Nmd mref mref vss vss nmos_lvt l=40n nfin=80       $ diode, 1.5 uA a fin
Nmm vbpf mref vss vss nmos_lvt l=40n nfin=80       $ 1:1 with Nmd
Nfd vbpf vbpf vdd vdd pmos_lvt l=80n nfin=4500     $ 1500 LSB of 3 fins, 26.7 nA a fin

* thermometer decode, outputs low when the segment is on
Nt0a off_t0 fine8 vss vss nmos_lvt l=20n nfin=1    $ nor of fine8 and fine9, static
Nt0b off_t0 fine9 vss vss nmos_lvt l=20n nfin=1    $ static
Nt0c off_t0 fine8 pnor vdd pmos_lvt l=20n nfin=1   $ static, series pair
Nt0d pnor fine9 vdd vdd pmos_lvt l=20n nfin=1      $ static, series pair
Nt1a off_t1 fine9 vss vss nmos_lvt l=20n nfin=1    $ inverse of fine9
Nt1b off_t1 fine9 vdd vdd pmos_lvt l=20n nfin=1    $ static
Nt2a off_t2 fine8 nnand vss nmos_lvt l=20n nfin=1  $ nand of fine8 and fine9
Nt2b nnand fine9 vss vss nmos_lvt l=20n nfin=1     $ static, series pair
Nt2c off_t2 fine8 vdd vdd pmos_lvt l=20n nfin=1    $ static
Nt2d off_t2 fine9 vdd vdd pmos_lvt l=20n nfin=1    $ static

* thermometer segments, 256 LSB each
Nts0 tleg0 vbpf vdd vdd pmos_lvt l=80n nfin=768    $ 256 LSB
Ntw0 vring off_t0 tleg0 vdd pmos_lvt l=20n nfin=6  $ 20 uA, about 10 mV drop
Nts1 tleg1 vbpf vdd vdd pmos_lvt l=80n nfin=768    $ 256 LSB
Ntw1 vring off_t1 tleg1 vdd pmos_lvt l=20n nfin=6  $ 20 uA, about 10 mV drop
Nts2 tleg2 vbpf vdd vdd pmos_lvt l=80n nfin=768    $ 256 LSB
Ntw2 vring off_t2 tleg2 vdd pmos_lvt l=20n nfin=6  $ 20 uA, about 10 mV drop

* binary bits
Ninv0n off0 fine0 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv0p off0 fine0 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc0 leg0 vbpf vdd vdd pmos_lvt l=80n nfin=3      $ 1 LSB
Nsw0 vring off0 leg0 vdd pmos_lvt l=20n nfin=1     $ under 4 uA a fin, drop below 6 mV
Ninv1n off1 fine1 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv1p off1 fine1 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc1 leg1 vbpf vdd vdd pmos_lvt l=80n nfin=6      $ 2 LSB
Nsw1 vring off1 leg1 vdd pmos_lvt l=20n nfin=1     $ under 4 uA a fin, drop below 6 mV
Ninv2n off2 fine2 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv2p off2 fine2 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc2 leg2 vbpf vdd vdd pmos_lvt l=80n nfin=12     $ 4 LSB
Nsw2 vring off2 leg2 vdd pmos_lvt l=20n nfin=1     $ under 4 uA a fin, drop below 6 mV
Ninv3n off3 fine3 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv3p off3 fine3 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc3 leg3 vbpf vdd vdd pmos_lvt l=80n nfin=24     $ 8 LSB
Nsw3 vring off3 leg3 vdd pmos_lvt l=20n nfin=1     $ under 4 uA a fin, drop below 6 mV
Ninv4n off4 fine4 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv4p off4 fine4 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc4 leg4 vbpf vdd vdd pmos_lvt l=80n nfin=48     $ 16 LSB
Nsw4 vring off4 leg4 vdd pmos_lvt l=20n nfin=1     $ under 4 uA a fin, drop below 6 mV
Ninv5n off5 fine5 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv5p off5 fine5 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc5 leg5 vbpf vdd vdd pmos_lvt l=80n nfin=96     $ 32 LSB
Nsw5 vring off5 leg5 vdd pmos_lvt l=20n nfin=1     $ under 4 uA a fin, drop below 6 mV
Ninv6n off6 fine6 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv6p off6 fine6 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc6 leg6 vbpf vdd vdd pmos_lvt l=80n nfin=192    $ 64 LSB
Nsw6 vring off6 leg6 vdd pmos_lvt l=20n nfin=2     $ under 4 uA a fin, drop below 6 mV
Ninv7n off7 fine7 vss vss nmos_lvt l=20n nfin=1    $ static code
Ninv7p off7 fine7 vdd vdd pmos_lvt l=20n nfin=1    $ static code
Nsrc7 leg7 vbpf vdd vdd pmos_lvt l=80n nfin=384    $ 128 LSB
Nsw7 vring off7 leg7 vdd pmos_lvt l=20n nfin=3     $ under 4 uA a fin, drop below 6 mV

* net loads
Cw0 mref vss {0.15f*wire}
Cw1 vbpf vss {0.15f*wire}
Cw2 pnor vss {0.15f*wire}
Cw3 nnand vss {0.15f*wire}
Cw4 off_t0 vss {0.15f*wire}
Cw5 off_t1 vss {0.15f*wire}
Cw6 off_t2 vss {0.15f*wire}
Cw7 tleg0 vss {0.15f*wire}
Cw8 tleg1 vss {0.15f*wire}
Cw9 tleg2 vss {0.15f*wire}
Cw10 off0 vss {0.15f*wire}
Cw11 off1 vss {0.15f*wire}
Cw12 off2 vss {0.15f*wire}
Cw13 off3 vss {0.15f*wire}
Cw14 off4 vss {0.15f*wire}
Cw15 off5 vss {0.15f*wire}
Cw16 off6 vss {0.15f*wire}
Cw17 off7 vss {0.15f*wire}
Cw18 leg0 vss {0.15f*wire}
Cw19 leg1 vss {0.15f*wire}
Cw20 leg2 vss {0.15f*wire}
Cw21 leg3 vss {0.15f*wire}
Cw22 leg4 vss {0.15f*wire}
Cw23 leg5 vss {0.15f*wire}
Cw24 leg6 vss {0.15f*wire}
Cw25 leg7 vss {0.15f*wire}
.ends dac_fine
