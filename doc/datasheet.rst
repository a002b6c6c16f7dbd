RIDAL datasheet
===============

RIDAL is a hybrid PLL for the memory controller of a DRAM interface, on the ASAP7 FinFET kit at 0.7 V. It
multiplies a 250 MHz reference by N = 10 to 16 and gives eight phases at 2.5 to 4.0 GHz. Every figure here is
from schematic simulation in ngspice on the kit's predictive models, with estimated wire loads of 0.15 fF a net
and no layout. The run that made each figure is named beside it: a bench name means the signoff bench of that
name at the corner given.

Operation
---------

An asynchronous reset loads the mid band and fine codes, so that the ring runs and clocks the logic, and keeps
the pump off. After reset the logic calibrates the loop by itself: it waits 0.19 us for the bias, finds the band
on ring-cycle counts, measures the fine DAC's gain and sets the pump code and the starting fine code from it,
then closes the loop in geared acquisition. The PFD and pump correct each reference cycle through the resistor
and the transconductor, and the bang-bang detector steps the integral accumulator, whose top ten bits drive the
fine DAC. ``lock`` rises once the loop sits at the detector's zero. A one-step change of ``ratio`` relocks
without a search; a larger one searches again. With ``preset_en`` high at reset the logic skips the search and
calibration and starts from the preset codes, in geared acquisition, or in tracking with ``preset_track``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V, 5% either way
   * - ref
     - in
     - 250 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low
   * - ratio[4:0]
     - in
     - N, 10 to 16
   * - preset_en, preset_band[4:0], preset_fine[9:0], preset_icp[4:0], preset_track
     - in
     - presets loaded at reset for benches, and whether to start in tracking rather than geared acquisition
   * - lock, lol
     - out
     - phase lock, and loss of lock, sticky until reset
   * - cal_fail, ratio_bad
     - out
     - calibration refused (the loop is left with the pump off), and a ratio outside 10 to 16 refused
   * - fine_rail_hi, fine_rail_lo
     - out
     - the integral accumulator at a rail
   * - ck[7:0]
     - out
     - eight phases, ck0 at 0 degrees, ck2 at 90 degrees
   * - clk_div8
     - out
     - logic clock, f_out/8

Blocks
------

Each block is one subcircuit in ``spice/``, and ``spice/pll.sp`` connects them. Every device carries the reason
for its size beside it. The DACs carry a ``vss`` port beyond the plan's port list, for their switch drivers.

The blocks that set the ring frequency (bias, pump, prop, both DACs, the ring, the eight cml2cmos buffers and
the eight tap buffers) form one level, ``spice/oscillator.sp``. The loop uses it, and so do the osc bench, the
lock bench's preset search and the tracking bench, with the pump idle (up, dn and cp_en low), so that every code,
band edge and gain is measured on the oscillator the loop sees. Its phase buffers have a supply port of their own
(``vddb``) so that a bench can read the ring supply's current apart. The benches put the gate load of a 2 + 2 fin
clock buffer on every phase as the next stage.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Ports
   * - refbuf
     - reference input buffer
     - in, out, vdd, vss
   * - pfd
     - tri-state PFD with a delay in its reset path
     - ref, fb, up, dn, vdd, vss
   * - pump
     - charge pump, 5-bit current in units of Iu, off when cp_en is low
     - up, dn, icp[4:0], cp_en, vp, ibias, vdd, vss
   * - prop
     - R from vp to vpref with Cp across it, and a low-density PMOS transconductor (100 fins, 28 uA at rest)
       from vp into the ring supply, with a current clamp
     - vp, vpref, vring, vbg, vdd, vss
   * - bbpd
     - StrongARM sense amplifier clocked by fb that samples ref, and a set-reset latch
     - fb, ref, bb, vdd, vss
   * - dac_band
     - 5-bit current DAC into the ring supply
     - band[4:0], vbp, vring, vdd, vss
   * - dac_fine
     - 10-bit current DAC, thermometer upper bits
     - fine[9:0], vbp, vring, vdd, vss
   * - bias
     - NMOS constant-gm core for the currents, a PMOS constant-gm reference at the transconductor's density
       whose resistor copies R, so gm of the transconductor times R holds over corners, and vpref held by a local
       loop (an 80-fin copy of the transconductor's density senses it and a 128-fin follower absorbs the current
       through R)
     - ibias, vbp, vbg, vpref, vdd, vss
   * - ring
     - four-stage pseudo-differential ring, current-fed through vring
     - vring, p[7:0], vss
   * - cml2cmos
     - reduced-swing differential input to full CMOS output
     - inp, inn, out, vdd, vss
   * - tapbuf
     - two-inverter tap on every phase, 4 fins of load on the phase, drives a divider clock
     - in, out, vdd, vss
   * - prescaler
     - TSPC divide-by-2 or 3, behind the tap of ck0
     - clk, mc, out, vdd, vss
   * - counter
     - TSPC pulse-swallow program counter, N = 2P + S, P and S from a shadow register at reload; fb falls
       three ring cycles after the reload
     - clk, p[3:0], s[2:0], mc, fb, vdd, vss
   * - div8
     - self-correcting TSPC Johnson divide-by-8, behind the tap of ck4
     - clk, out, state[3:0], vdd, vss

Logic
-----

``ctrl`` is synthesisable SystemVerilog in ``rtl/``, one module a file. It runs on clk_div8 (f_out/8), takes a
window tick from the reference every four reference cycles and the detector's signs from fb, each through a
two-flop synchroniser, and holds its codes with an asynchronous reset so that the ring runs and clocks it before
the synchronous reset is released.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - front_ref, ring_count, gray_count
     - Gray count of clk_div8 edges with a second copy on the falling edge; every four reference cycles the
       reference captures both with the div8's Johnson state, which selects the settled copy, and the word is
       held until the logic has loaded it. Counts are in ring cycles, 15.6 MHz a 16-cycle window.
   * - window_count
     - sums ring counts over 16, 32 or 128 reference cycles, dropping the intervals that a code change can reach
   * - front_fb
     - takes the detector's sign on fb's falling edge, half a feedback period after the detector decides, pairs
       the signs and sends a pair of +2 or -2 as a toggle of its own, and a pair of 0 as a third, so that no word
       crosses into clk_div8
   * - sequencer
     - the modes RESET, SEARCH, CALIBRATE, ACQUIRE, TRACK, RELOCK and FAIL (``ctrl.mode`` 0 to 6)
   * - band_search
     - five successive-approximation steps and a neighbour check on 16-cycle counts; records the band step
   * - gain_cal
     - 128-cycle counts at fine 0 and 1023 give the fine span dc of the home band, and 64-cycle counts the span at
       the two of bands 2, 12 and 22 farthest from it. fine = 1023 (128 N - c0) / dc, icp = 74 N / dc, and the
       tracking shift is 3 when dc > 7 N, else 4. A band or ratio change takes dc from a piecewise line through
       the three spans. A dc under 32 or a target outside the span is refused (``cal_fail``, pump off)
   * - integral
     - 18-bit saturating accumulator, fine code in its top ten bits with first-order dither; the geared step
   * - lock_detect
     - lock when the 64 signs after the gear returns sum within 32, four 16-cycle windows in a row lie within 8
       ring cycles (one clk_div8 edge) of 16 N, and the fine code is more than 16 codes from a rail; sticky loss of
       lock on two windows in a row 16 ring cycles off, the sum of the last 256 signs past 224 twice in a row, or
       the fine code within 16 codes of a rail. These rules act only in tracking after lock. A loss of lock starts
       band search again, and ``lol`` stays set until reset
   * - ratio_qual
     - takes the ratio after four equal samples and refuses one outside 10 to 16 (``ratio_bad``)
   * - divider_launch
     - hands the P, S word from clk_div8 to fb by a request toggle, launches it on fb's falling edge, and returns
       an acknowledge toggle; a changed word is offered again once the last is acknowledged, and the start code
       shows from reset until the first launch
   * - shift_divide, shift_multiply
     - the shift-and-add division and multiplication of calibration and relock

Geared acquisition starts four shifts above the tracking step after a calibration or a preset (one code a pair at
shift 4) and six above after a relock or a rail step. After a calibration, relock or rail step it holds its first
20 sign pairs while the proportional path pulls the phase in, then steps on each pair of equal signs. At a reversal of the pair sign it takes back the loop's
lag, at most three pairs of the old step and no more than it has stepped since the last reversal, and cuts the
step: a quarter from four shifts above tracking and up, a half below. After a small halving two pairs neither
reverse nor set the direction. At two shifts above tracking a level pair counts as a reversal, and at one shift
above only when the last four pairs lean by at most two. When the step returns to tracking the mode becomes TRACK
and lock is judged. A fine
code at a rail during acquisition steps the band and recentres the code.

A one-step change of the ratio relocks. The pump code, the fine gain and the tracking step are rescaled for the
new N from the span of the new band, the band walks by the recorded band step and the fine code by the calibrated
gain, then one 16-cycle count runs with the pump off and sets the fine code from its reading. If that landing lies outside the fine range, the band step is derived again from the count
and the walk is repeated once, without another count, before the gear starts. Any larger change searches again.
P and S leave clk_div8 on the edge at which the ratio is taken and reach the counter on fb's falling edge, one to
two fb periods later. The launched code arrives at least 573 ps before the next reload at 4.4 GHz (divider bench at
tt, slow and fast, commit ba2fc4a), so no feedback period loads a mixed code. Note that the path from the
synchroniser on fb's rising edge to the launch register on its falling edge is a half-cycle path, at least 680 ps
at 4.4 GHz.

Yosys (``synth -top ctrl; check -assert``) maps the logic to its generic cells with no warning that fails the
check; the flow with the kit's cells is not run yet.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
     - Closed-loop ratio
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - nominal
     - 16
   * - slow
     - ss
     - 0.665 V
     - 125 °C
     - +20%
     - 16
   * - fast
     - ff
     - 0.735 V
     - -40 °C
     - -20%
     - 10

Block figures
-------------

Figures from ``signoff sim`` runs of the circuits of this release, one bench and corner at a time: osc, tracking
and vpref at commit 96f3f12, pfd_pump at e340cf2 (which changed only comments), the divider at ba2fc4a, and the
bbpd bench from the clean-clone CI run of commit 9d91a67, whose blocks have not changed since.
The osc bench steps every band at fine 0 and 1023 inside one transient of the
oscillator level (bias, pump idle, prop, both DACs, the ring, the eight cml2cmos and the eight tap buffers) at a
largest step of 4 ps, with 2 ps only where 4 ps stalls (fast at wire = 1). It then reads the phase spacing at the
codes nearest 2.5, 4.0 and 4.4 GHz in a second run at 2 ps, after 10 ns of settling. A point whose 1.2 ns window
holds too few edges, as on a ring running far too slowly, reads as unmeasured (0 Hz where ck0 stops); the bench
then reads the two ends of the band set again over 10 ns windows, prints the range from them and leaves out the
figures that need a working band set, whose rows then have no value. On the designed ring no point needs this.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Lowest frequency, band 0 fine 0 (osc)
     - at most 2.5 GHz
     - 2.05 GHz
     - 2.26 GHz
     - 1.91 GHz
   * - Highest frequency, band 31 fine 1023 (osc)
     - at least 4.0 GHz
     - 4.58 GHz
     - 4.54 GHz
     - 4.65 GHz
   * - Least band overlap over 2.5 to 4.0 GHz (osc)
     - at least 10%
     - 51.8%
     - 55.7%
     - 52.7%
   * - The same, every wire load doubled (osc, wire = 2)
     - as above
     - 2.02, 4.53 GHz, 52.0%
     - 2.23, 4.48 GHz, 56.0%
     - 1.89, 4.60 GHz, 51.9%
   * - Largest deviation of the eight phases from equal spacing (osc)
     - at most 0.5 ps (own row)
     - 0.086 ps
     - 0.101 ps
     - 0.067 ps
   * - The same, every wire load doubled (osc, wire = 2)
     - at most 0.5 ps
     - 0.108 ps
     - 0.119 ps
     - 0.087 ps
   * - Largest band step, least fine span in band steps (osc)
     - 110 MHz, 1.8 (plan)
     - 101.5 MHz, 2.07
     - 99.2 MHz, 2.26
     - 108.4 MHz, 2.08
   * - Fine step and Kring in the band nearest 4 GHz (osc)
     - none set
     - 144 kHz, 4.82 MHz/uA
     - 136 kHz, 4.27 MHz/uA
     - 157 kHz, 5.08 MHz/uA
   * - Headroom across the DACs at 4.4 GHz (osc)
     - 120 mV (plan)
     - 257 mV
     - 209 mV
     - 301 mV
   * - Core and phase buffer power near 4 GHz (osc)
     - none set
     - 0.54, 0.09 mW
     - 0.55, 0.08 mW
     - 0.58, 0.11 mW
   * - Feedback periods with a wrong N, P and S launched 0 to 1 ns after fb falls (divider)
     - 0
     - 0
     - 0
     - 0
   * - The same, P and S changed at any time across the reload, a record and no row (divider)
     - none set
     - 0
     - 1 (17 loaded where 13 was sent, 95 ps before fb)
     - 0
   * - Launched code's arrival before the next reload (divider)
     - none set
     - 574 ps
     - 573 ps
     - 575 ps
   * - Highest clock tried at which N = 16 divides right (divider)
     - at least 4.4 GHz
     - 5.3 GHz
     - 5.3 GHz
     - 5.3 GHz
   * - div8 errors, with bad start states (divider)
     - 0
     - 0
     - 0
     - 0
   * - PFD and pump dead zone (pfd_pump)
     - at most 1 ps
     - 0
     - 0
     - 0
   * - Up and down mismatch, worst code (pfd_pump)
     - at most 5%
     - 1.32%
     - 2.25%
     - 0.88%
   * - Largest step between pump codes from 8 up (pfd_pump)
     - at most 12%
     - 11.68%
     - 11.50%
     - 11.70%
   * - Pump unit current (pfd_pump)
     - none set
     - 2.675 uA
     - 2.929 uA
     - 2.721 uA
   * - Tracking of Kp*Icp*R against the fine DAC gain (tracking)
     - within 8% (own row)
     - 0 (reference)
     - -3.36%
     - +1.57%
   * - Transconductor gm, rest current and Kring (tracking)
     - none set
     - 742 uS, 28.2 uA, 4.71 MHz/uA
     - 612 uS, 33.2 uA, 3.80 MHz/uA
     - 961 uS, 27.9 uA, 5.10 MHz/uA
   * - vpref's move as a share of vp's, worse of 1 and 100 MHz (vpref)
     - at most 5% (own row)
     - 0.36%
     - 0.96%
     - 0.22%
   * - vpref's largest impedance up to 1 GHz (vpref)
     - at most R/20
     - 41.0 Ohm (250)
     - 65.9 Ohm (300)
     - 22.2 Ohm (200)
   * - Detector zero from zero skew (bbpd)
     - within 15 ps
     - -2.13 ps
     - -4.13 ps
     - -1.13 ps

Doubled wire loads
------------------

Nothing analog is drawn on this kit, so the layout step is stood in for by a rerun with every wire load doubled
(``wire = 2``, 0.30 fF a net). The ring and the proportional node are the blocks whose margins this moves. The
osc and model benches ran at both wire loads and every corner in one ``signoff sim`` of commit 5bed86e, and the
prop bench in one of commit f7bdaed, whose circuits are the same. Each cell gives the figure at wire = 1, then
at wire = 2, and the margin to the limit in the same order. The prop bench holds vring at the level of the
running ring at band 16, fine 512, drives an AC current into vp for the pole and gm, and sinks a DC current from
vp, as a held UP does, for the clamp. The clamp threshold is the rise of the transconductor's current above its
rest at which the follower carries 1 uA.

.. list-table::
   :header-rows: 1

   * - Figure (bench), row it feeds
     - Limit
     - tt
     - slow
     - fast
   * - Lowest frequency (osc), range_low and range_low_wire2
     - at most 2.5 GHz
     - 2.048, 2.021 GHz; margin 0.452, 0.479
     - 2.263, 2.233 GHz; margin 0.237, 0.267
     - 1.910, 1.888 GHz; margin 0.590, 0.612
   * - Highest frequency (osc), range_high and range_high_wire2
     - at least 4.0 GHz
     - 4.583, 4.530 GHz; margin 0.583, 0.530
     - 4.535, 4.481 GHz; margin 0.535, 0.481
     - 4.653, 4.596 GHz; margin 0.653, 0.596
   * - Least band overlap (osc), band_overlap and band_overlap_wire2
     - at least 10%
     - 51.8, 52.0%
     - 55.7, 56.0%
     - 52.7, 51.9%
   * - Ring gain in the band nearest 4 GHz (osc), alpha and the bandwidth rows through Kp
     - none set
     - 4.82, 4.77 MHz/uA (-0.9%)
     - 4.27, 4.19 MHz/uA (-2.0%)
     - 5.08, 5.03 MHz/uA (-1.1%)
   * - Fine step in the same band (osc), gain calibration
     - none set
     - 143.7, 141.9 kHz
     - 136.1, 132.8 kHz
     - 157.1, 155.4 kHz
   * - Largest phase spacing error (osc), phase_spacing
     - at most 0.5 ps
     - 0.086, 0.108 ps; margin 0.414, 0.392
     - 0.101, 0.119 ps; margin 0.399, 0.381
     - 0.067, 0.087 ps; margin 0.433, 0.413
   * - Pole of the proportional node (prop), prop_pole and prop_pole_wire2
     - at least 60 MHz
     - 144.9, 144.6 MHz; margin 84.9, 84.6
     - 99.5, 98.9 MHz; margin 39.5, 38.9
     - 223.7, 223.1 MHz; margin 163.7, 163.1
   * - Capacitance on vp beside Cp, from the pole (prop)
     - none set
     - 7.7, 8.2 fF
     - 12.1, 13.7 fF
     - 8.3, 8.8 fF
   * - Transconductor gm and gm R (prop)
     - none set
     - 743 uS, 3.71 at both
     - 611 uS, 3.66 at both
     - 960 uS, 3.84 at both
   * - Clamp threshold above the transconductor's rest (prop)
     - none set
     - 27.9 uA at both
     - 23.6 uA at both
     - 31.5 uA at both
   * - alpha from pump pulses at N = 10 and 16 (model), the bandwidth rows
     - 0.18 (plan)
     - 0.185, 0.187; 0.188, 0.184
     - 0.160, 0.177; 0.183, 0.172
     - 0.199, 0.202; 0.196, 0.196
   * - Carry past the next reference edge at N = 10 and 16 (model)
     - none set
     - 0.051, 0.042; 0.053, 0.045
     - 0.100, 0.099; 0.110, 0.102
     - 0.019, 0.018; 0.030, 0.022
   * - Lowest jitter-transfer bandwidth (model), jtf_bandwidth_low and its wire2 row
     - at least 5 MHz
     - 7.77, 8.21 MHz; margin 2.77, 3.21
     - 7.12, 7.00 MHz; margin 2.12, 2.00
     - 8.88, 8.75 MHz; margin 3.88, 3.75
   * - Highest jitter-transfer bandwidth (model), jtf_bandwidth_high and its wire2 row
     - at most 12 MHz
     - 9.78, 10.08 MHz; margin 2.22, 1.92
     - 9.05, 9.55 MHz; margin 2.95, 2.45
     - 10.26, 10.48 MHz; margin 1.74, 1.52
   * - Largest peaking (model), jtf_peaking and its wire2 row
     - at most 1.5 dB
     - 0.88, 0.83 dB; margin 0.62, 0.67
     - 1.22, 1.20 dB; margin 0.28, 0.30
     - 0.77, 0.79 dB; margin 0.73, 0.71
   * - zeta at the lowest alpha and the budget's sigma/2 (model)
     - 1.2 (plan)
     - 1.43, 1.51
     - 1.16, 1.17
     - 1.50, 1.48
   * - Cold lock (model), cold_lock
     - at most 5 us
     - 3.81, 3.99 us
     - 3.82, 3.85 us
     - 3.82, 3.86 us
   * - Relock (model), relock at wire = 1 only
     - at most 1 us
     - 0.940, 0.891 us
     - 0.909 us; 4 us at wire = 2 (a time-out, see below)
     - 0.949, 0.867 us

Doubling the wire loads costs the ring about 1% of its frequency at every code, so both ends of the band set fall
by 0.02 to 0.06 GHz. The high end keeps at least 0.48 GHz over 4.0 GHz, and the overlap does not move. The phase
spacing error grows by 0.02 ps. The proportional node hardly sees the doubling, because 0.15 fF more on vp is
under 0.1% of Cp, so its pole moves by 0.3 to 0.6 MHz and gm and the clamp not at all. The loop's figures move
through the ring's gain and the chosen band and pump code, not through the node. The bandwidth's upper margin
narrows most, by 0.30 MHz at tt and 0.50 MHz at slow, and still leaves 1.5 MHz at fast. No doubled-load row
closes its margin, so nothing needs restoring for the rows.

The relock that no doubled-load row judges does close. At slow with wire = 2 one walk step, 11 to 12, took
1.098 us, so the case counts as its 4 us time-out, while every one-step pair and every other walk step relocked
within 0.96 us. The same walk at wire = 1 stays within 0.909 us. The case record of that step shows why. Its
hand-over error was -1.95 ns, the largest of the walk, and its tracking took 128 signs to lock, two 64-sign
judgements, where every other step took 65. The second judgement costs 0.26 us. A relock that meets the limit
there needs the first judgement to pass, so the geared step must end nearer the detector's zero after a large
hand-over error, or the fine code set from the 32-cycle count must leave a smaller one. Neither is built.

A wire load entered in pF where fF belongs is the slip that this rerun must catch. The planted fault
(``tests/faults/wire_pf.patch``) puts 0.15 pF a unit on vp, so at wire = 2 vp carries 0.3 pF beside Cp. In
``signoff sim`` of the prop bench on the patched copy at commit f7bdaed the doubled-load pole fell to 61.2 MHz at
tt, 46.6 MHz at slow and 83.2 MHz at fast, so prop_pole_wire2 fails at slow. At wire = 1 the same slip gives
86.1, 63.7 and 121.4 MHz, which prop_pole alone would let pass. The prop bench costs 11 to 23 s of CPU a run,
so ``signoff run`` spends well under a minute of CPU on the fault.

Band set and reference at the crossings
---------------------------------------

The three corners pair each temperature against its passives, so the two locked crossing rows run the band_ends
bench at ss and ff, each at -40 and 125 °C with R at 0.8 and 1.2 of nominal. It reads band 0 at fine 0 and band
31 at fine 1023 over 10 ns windows of the oscillator level, and the DAC current per fin from an operating point
of the bias with both DACs on vbp and a one-fin replica, against the same point at typical that the bench runs
itself. The drift bench finds the codes nearest 4.0 GHz at the corner and runs the oscillator level there at -40,
25 and 125 °C. Both ran with ``signoff sim`` at commit 84a686d, and every crossing misses: the DAC reference is
the NMOS constant-gm core, whose current goes as T/R.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band 0, fine 0 (at most 2.5 GHz)
     - Band 31, fine 1023 (at least 4.0 GHz)
     - DAC current per fin against typical (0.75 to 1.45)
   * - ss, -40 °C, R -20%
     - 2.15 GHz
     - 4.99 GHz
     - 1.086
   * - ss, 125 °C, R -20%
     - 3.00 GHz (missed)
     - 5.45 GHz
     - 1.691 (missed)
   * - ss, -40 °C, R +20%
     - 1.41 GHz
     - 3.50 GHz (missed)
     - 0.617 (missed)
   * - ss, 125 °C, R +20% (the slow corner)
     - 2.26 GHz
     - 4.55 GHz
     - 1.084
   * - ff, -40 °C, R -20% (the fast corner)
     - 1.91 GHz
     - 4.66 GHz
     - 1.021
   * - ff, 125 °C, R -20%
     - 3.13 GHz (missed)
     - 6.13 GHz
     - 1.856 (missed)
   * - ff, -40 °C, R +20%
     - 1.27 GHz
     - 3.28 GHz (missed)
     - 0.606 (missed)
   * - ff, 125 °C, R +20%
     - 2.28 GHz
     - 4.74 GHz
     - 1.125

.. list-table::
   :header-rows: 1

   * - Drift bench
     - Codes
     - -40, 25, 125 °C
     - Largest drift (at most 1.5 MHz/K)
   * - tt
     - band 23, fine 419
     - 3.417, 4.003, 4.707 GHz
     - 9.02 MHz/K (missed)
   * - slow
     - band 22, fine 466
     - 2.944, 3.429, 4.003 GHz
     - 7.47 MHz/K (missed)
   * - fast
     - band 23, fine 401
     - 4.002, 4.677, 5.478 GHz
     - 10.39 MHz/K (missed)

The band_ends bench takes 53 to 155 s of CPU a run (the cold runs fall back to a 2 ps step) and runs eleven times
in CI, the eight crossings and the three corners for the DAC current per fin. The drift bench takes 243, 283 and
394 s at tt, slow and fast.

Corner crossings
----------------

Each block's shortest bench ran once at four crossings of the specification's ranges, outside CI, with
``make crossings`` (``signoff/crossings.toml``, ``signoff sim`` of the pfd_pump, bbpd, vpref, tracking, divider
and osc benches at commit 51e6d1d, whose circuits are those of this release). The results, failures included,
are below. The osc bench also ran with every wire load doubled, which moved no figure by more than 0.06 GHz.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - slow_cold: ss, 0.665 V, -40 °C, R and C +20%
     - fast_hot: ff, 0.665 V, 125 °C, R and C -20%
     - slow_rlow: ss, 0.665 V, 125 °C, R and C -20%
     - fast_rhigh: ff, 0.735 V, -40 °C, R and C +20%
   * - Lowest and highest frequency of the band set (osc)
     - 2.5 GHz or less, 4.0 GHz or more
     - 1.42, 3.48 GHz (missed)
     - 2.94 (missed), 5.74 GHz
     - 3.00 (missed), 5.45 GHz
     - no figure: the ring gave one edge in its second window and the bench stopped
   * - Least band overlap, largest phase spacing error (osc)
     - 10%, 0.5 ps
     - 50.1%, 0.105 ps
     - 56.2%, 0.045 ps
     - 55.5%, 0.038 ps
     - no figure
   * - Headroom across the DACs at 4.4 GHz (osc)
     - 120 mV (plan)
     - 221 mV
     - 261 mV
     - 209 mV
     - no figure
   * - Pump unit current, up and down mismatch (pfd_pump)
     - none set, at most 5%
     - 1.68 uA, 1.29%
     - 4.47 uA, 3.15%
     - 4.60 uA, 5.65% (missed)
     - 1.60 uA, 3.42%
   * - Dead zone, largest code step from 8 up (pfd_pump)
     - 1 ps, 12%
     - 0, 11.78%
     - 0, 11.55%
     - 0, 11.69%
     - 0, 11.78%
   * - Tracking of Kp*Icp*R, transconductor gm (tracking)
     - within 8%
     - +4.46%, 575 uS
     - -6.17%, 941 uS
     - -6.87%, 818 uS
     - +24.16% (missed), 681 uS
   * - Detector zero (bbpd), vpref's share (vpref)
     - 15 ps, 5%
     - -1.63 ps, 0.31%
     - -3.38 ps, 0.61%
     - -4.13 ps, 0.94%
     - -1.13 ps, 0.29%
   * - Wrong feedback periods, stops, div8 errors, highest clock (divider)
     - 0, 0, 0, 4.4 GHz
     - 0, 0, 0, 5.3 GHz
     - 0, 0, 0, 5.3 GHz
     - 0, 0, 0, 5.3 GHz
     - 0, 0, 0, 5.3 GHz

The band set misses the range at three crossings and stops at the fourth, because every current of the ring comes
from the constant-gm core, whose current follows 1/R and the devices' temperature. The pump's unit current spans
1.60 to 4.60 uA over the crossings against 2.68 uA at tt, and the band set moves with it, from 1.42 to 3.48 GHz at
slow and cold to 2.94 to 5.74 GHz at fast and hot. At fast_rhigh the lowest bands leave the ring too little current
to oscillate. The fix is a reference for the DAC currents that does not follow R, or a band set wide enough to
cover the shift, and it is not built. These cases are listed in ``signoff/pending`` (``crossing_range``,
``crossing_pump_mismatch``, ``crossing_tracking``). The divider, the detector and vpref work at every crossing.

Whole loop at typical
---------------------

Every analog block runs as transistors and the logic is co-simulated in Icarus with its accumulator acting, at
N = 16. The bench finds its presets with the oscillator chain alone: a sweep of every fourth band and both fine
ends of the chosen band at 4 ps, then one code read at the loop's 2 ps step with a current kick for Kring, and the
fine code moved by the local fine gain. It holds reset until the first real fb edge, clears the PFD while the pump
is still off, releases reset, and places the first regular reference edge 100 ps ahead of the next fb edge, which
it predicts from the chain's frequency. The pump comes on at the second clk_div8 edge after the release, so it may
act on part of the first pulse only. The run then lasts 49 reference cycles, so that the 32 judged start at
cycle 17, after the decay from the start at alpha = 0.18.

The logic runs whole in Icarus (``ctrl`` with its count path fed the reference, fb, the detector's output,
clk_div8 and the div8's Johnson state) and starts from the presets in geared acquisition, four shifts above the
tracking step, with no hold.

Figures from ``signoff sim`` of the lock bench at tt at commit 51e6d1d, the circuits of this release.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - Peak-to-peak time error at the PFD over the last 32 cycles (cycles 17 to 48)
     - at most 10 ps
     - 8.11 ps
   * - Error at the first regular reference edge (fb minus ref)
     - none set
     - +87.3 ps
   * - Decay of the error a cycle before its first zero crossing, and alpha set from the block figures
     - none set
     - 0.814, 0.183
   * - Mean time error over the last 16 cycles (``lock_point``)
     - -15 to 15 ps
     - -1.56 ps
   * - Detector signs over the last 16 cycles, fb late and fb early (``lock_signs``, the fewer)
     - at least 1
     - 12 and 4
   * - vpref's largest swing between cycles
     - none set
     - 0.013 mV
   * - Supply power of the analog blocks over the last 32 cycles
     - at most 13 mW
     - 0.651 mW
   * - Presets (band, fine, icp) and the chain's frequency there
     - none set
     - 23, 419, 16 at 3.99994 GHz
   * - CPU time and accepted steps, presets included
     - 45 min (plan)
     - 1,999 s (33.3 min), 117,261

The lock transient plot (``doc/plots/lock_tt.png``) is generated by ``scripts/plots.py`` (``make plots``) from the
bench's ``lock_error.csv`` of the run at commit 51e6d1d, and shades the 32 and the 16 cycles judged.

The error falls to 0.814 of itself each cycle before its first zero crossing, so the loop's alpha is 0.186
against the 0.183 that the pump code sets from the block figures. Released in geared acquisition, the error
crosses zero after cycle 19, undershoots to -5.7 ps at cycle 26 while the integral removes the presets' small
frequency error, and comes back towards the detector's zero (-2.25 ps in the detector runs at tt). The last 32
cycles give 8.11 ps peak-to-peak, most of it the decay through cycles 17 to 26, and the last 16 average -1.56 ps
with 12 late and 4 early signs, so the loop is at the detector's zero at the end of the run. On the circuits of
the previous release (commit 631cdbe, transconductor of 16 lvt fins) the same bench gave 6.01 ps, -2.61 ps and 7
and 9 signs. vpref moved by at most 0.013 mV from cycle to cycle. The bench took 33.3 minutes of CPU beside seven
other simulations; its signoff time-out is 75 minutes, the longest that any bench is given.

The lock_late case bench (``make cases``) starts the same way with fb 3 ns late, so the pump may act on part of
the first 3 ns UP pulse only. One run at tt on commit 857ef56, N = 16, 64 cycles: the error started at 2,945 ps,
the ring peaked at 4.224 GHz, every feedback period held 16 ring cycles, and the error stayed within 10 ps of its
final +3.9 ps from cycle 31 on, with 4.0 ps peak-to-peak over the last 32 cycles. It took 3,676 s of CPU and
147,497 accepted steps, presets included.

Loop bench at every corner
--------------------------

The whole transistor loop takes over 30 minutes a corner, so at every corner the loop bench (``loop``) runs two
runs that stand in for it, and the model beside the second. It finds presets with the oscillator chain as the lock
bench does.

The settling run fits a behavioural ring and dividers at the corner and keeps every other block as transistors
(bias, pump, prop, both DACs, refbuf, PFD and bbpd) with ``ctrl`` co-simulated. One run of the oscillator level at
the preset code, with an ammeter in front of the ring and ideal current kicks of 0, +-12 and +-24 uA into vring,
gives the ring's supply current I(V), its frequency f(V) and the capacitance on vring (from the step after each
kick). A run of the prescaler, counter and div8 from ideal clocks places fb, clk_div8 and the Johnson state on the
transistor edges. In the settling deck the ring is a B-source load with that capacitance, and its phase is the
deviation from N f_ref integrated on a 1 nF node, so that hundreds of cycles keep their precision. Each output
edge is formed through a kit inverter. The run starts in geared acquisition 100 ps off, as the lock bench does,
and its length follows from alpha measured with a 100 ps UP pulse at the corner. The deck stalls above 2 ps
(design failures, "A larger step does not follow from removing the ring").

The transistor run is the lock bench's deck with ``ctrl`` started in tracking at the detector's zero, as design
review case R11 asks. The bench measures the detector's zero and the PFD's zero from two bbpd decks, and alpha and
carry from pump pulses at the run's codes, and sets the fine code so that the loop holds the PFD at the skew
between the two zeros. It runs 24 reference cycles: the spur record over cycles 2 to 9, a 50 ps step of the
reference at cycle 10, and the response to cycle 23. The last 16 cycles are the window that the frequency monitor
will read. The sign-level model at the corner's pulse gains runs the same step. The settling run runs in a folder
of its own beside the pump pulses, the detector decks and the transistor run, with which it shares no file, so
the bench takes about as long as its transistor run and what comes before it.

Figures from ``signoff sim`` of the loop bench at commit d1988f6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Settling run, peak-to-peak error over the last 32 cycles (``lock_every_corner``)
     - at most 10 ps
     - 4.53 ps
     - 8.31 ps
     - 9.60 ps
   * - Settling run, mean error and detector signs late and early over the last 16 cycles (``settle_signs``, own
       row, the fewer)
     - at least 1
     - -0.77 ps, 16 and 0 (missed)
     - -2.42 ps, 14 and 2
     - -2.63 ps, 4 and 12
   * - Settling run, decay a cycle, alpha from the UP pulse and set from the block figures, cycles
     - 
     - 0.819, 0.227, 0.185, 53
     - 0.836, 0.224, 0.182, 53
     - 0.810, 0.252, 0.181, 50
   * - Settling run, ring fit at the preset: current, conductance, Kv, capacitance on vring
     - 
     - 548 uA, 7.15 mS, 34.2 GHz/V, 124 fF
     - 572 uA, 5.48 mS, 23.1 GHz/V, 109 fF
     - 299 uA, 6.30 mS, 41.4 GHz/V, 128 fF
   * - Transistor run, ring cycles per feedback period against N (``lock_count``)
     - 0
     - 0
     - 0
     - 0
   * - Transistor run, both paths correct the 50 ps step the right way (``lock_sign``)
     - 1
     - 1 (vp -2.64 mV, fine +0.32 code)
     - 1 (vp -3.62 mV, fine +0.75 code)
     - 0 (vp -0.96 mV, fine +0.01 code, missed)
   * - Transistor run, largest spur at a reference offset before the step (``reference_spur``)
     - at most -32 dBc
     - -53.8 dBc
     - -58.5 dBc
     - -51.2 dBc
   * - Transistor run against the model on the step, largest difference as a share of 50 ps
       (``model_agreement``)
     - at most 20%
     - 2.56%
     - 5.62%
     - 2.02%
   * - Transistor run before the step: mean error, signs late and early, against the detector's zero
     - 
     - -4.74 ps, 0 and 8, zero at -2.25 ps
     - -0.65 ps drifting -0.85 ps a cycle, 8 and 0, zero at -4.25 ps
     - -5.98 ps, 0 and 8, zero at -1.25 ps
   * - alpha and carry from pump pulses, model delay in cycles
     - 
     - 0.188, 0.040, 2.76
     - 0.197, 0.099, 2.76
     - 0.198, 0.019, 3.79
   * - CPU: presets, settling run, pulses, detector, transistor run, whole bench
     - 45 min (plan)
     - 120, 652, 88, 49, 1,043 s; 1,953 s
     - 130, 622, 75, 50, 1,035 s; 1,914 s
     - 172, 621, 148, 46, 1,947 s (at 1 ps); 3,115 s

At tt the transistor run follows the model within 1.3 ps over the whole step response (46.0 ps against 45.7 ps one
cycle after the step, 4.09 against 3.10 ps nine cycles later). Neither run sits exactly at the detector's zero when
it is judged. The settling run at tt ends 1.5 ps late of the zero with every sign late, still on the integral
path's slow return after its undershoot, so its own row ``settle_signs`` misses there. The transistor run starts
from a fine code read from the chain, which misses the loop by 0.02 to 0.04%, so before the step it sits 2.5 ps
early of the zero at tt with every sign early, and at slow it is still moving. Its spur is therefore read at a PFD
skew of about 5 ps at tt instead of 2 ps, and it meets the row by 21 dB or more. An in-loop frequency reading at the
presets, with reset held, would start it at the zero; it is not built (pending: ``case_spur_at_detector_zero``).
At fast the integral path's correction of the step is too small to read: the dithered fine code moved by 0.01
code over the response, against the 0.1 to 0.25 code that about seven late signs at shift 3 and a delay of 3.8
cycles should give, within the dither's noise and masked by the drift before the step, so ``lock_sign`` misses
there while the proportional path corrects the right way. The frequency monitor is not in the logic yet, so
``monitor_count`` has no figure.

Oscillator chain against the loop
---------------------------------

The freerun case bench (``make cases``, outside CI) finds the presets as the lock bench does, reads the oscillator
chain at those codes at both largest steps, and runs the whole loop at the same codes with reset held and the
reference parked. One run at tt on commit 599d779, N = 16, band 23, fine 402:

.. list-table::
   :header-rows: 1

   * - Run
     - ck0 frequency
     - Loop against it
   * - Oscillator chain at the loop's 2 ps step (window from 6.1 to 7.9 ns)
     - 4.000367 GHz
     - -0.041% (-1.64 MHz)
   * - Oscillator chain at the osc bench's 4 ps step
     - 3.995907 GHz
     - +0.071%
   * - Whole loop, reset held, from 12 to 24 ns (fb times 16: 3.998586 GHz)
     - 3.998726 GHz
     - 

The loop runs within 0.05% of the chain at the same step, so the presets land within about 2 MHz of the target
(1.3 MHz low in this run) and leave a static skew of a few ps. The remaining 0.04% was not traced further; the
dividers, which the chain leaves out, and the loop's slower settling from its start are the candidates. At 4 ps the
trapezoidal rule slows the ring by about (2 pi f h)^2/12, 0.08% at 4 GHz, so the osc bench reads every band edge
about 0.07% low. That is far inside the margins of the range rows, and the preset search reads its final code at
2 ps. The run took 590 s of CPU and 31,488 accepted steps.

Loop model and logic bench
--------------------------

The z-domain model (``ridal/model.py``) reads like its equations. Each reference cycle the PFD's pulse of width
equal to the time error moves the output phase by alpha times the error, a share (1 - carry) within the cycle
and the rest through the proportional node's tail. The bang-bang detector is linearised as sqrt(2/pi)/sigma about
its offset, and the integral path steps the fine code by 2^(s-8) codes a sign after the logic's delay, so
beta = sqrt(2/pi)/sigma Kfine 2^(s-8) / (f_out f_ref). The delay follows from the logic itself: the sign taken on
fb's falling edge, the pairing of two signs and the two-flop synchroniser into clk_div8, 3.79 reference cycles at
N = 10 and 2.76 at N = 16, which a testbench of the whole of ``ctrl`` in Icarus matches at N = 16 and 11 over all
eight div8 phases. The fine DAC's quantization adds L(df) = (f_res/df)^2 / (12 F_ref). The open and closed loops
L(z) and H(z) are python-control discrete transfer functions, which give the bandwidth, peaking, phase margin and
phase-step response. Known-answer tests hold the continuous type-II peaking at zeta of 0.707, 1 and 2 to its
closed form, control's answer at alpha = 0.18 and beta = 0.0025 to the model's own closed form within 1e-4, the
quantization term to its formula, and a proportional loop's bandwidth to alpha alone. ``ridal/plant.py`` is the
same loop event by event, ring edge by ring edge, with the dividers, the Johnson state, the clock tree and the
detector's noise and offset, and it shows each sign the detector's measured decision time after fb.

The model bench (``model``, every corner and wire = 2) takes every gain from block runs of its own through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. R and Cp come from the netlist, the pump's currents at codes 1 to 31
and vp's quiescent point from an operating point, the ring from the oscillator level at every fourth band and
band 31 at both fine ends, and Kp from vp steps of 20 mV. alpha and its carry come from pump pulses of 50 and
150 ps through pump, prop and the oscillator level at the pump code that the logic calibrates to, at N = 10 and
16. The up pulses run in one transient and the dn pulses in the same slots of a second run of the same deck, so the
drift common to both cancels and the up and down currents are averaged. The tail's time constant is taken from
the difference of vp between the two runs and the final lead from a linear fit with it. Two runs of the bbpd
deck give the detector's offset and its decision time from fb to bb. ``ctrl`` then runs in Icarus under cocotb
against the plant at those gains: a cold start at every N from 10 to 16, walks of the ratio from 10 to 16 and
from 16 to 10 one step at a time, and the four one-step relocks at the ends. A case with any miss counts as its
time-out. The jitter-transfer rows take the worst of the cold-start codes and every walk step's final codes,
each at the detector's sigma from the corner's random-jitter estimate, at sigma = 3.8 ps (the budget's figure),
and at half of each. The estimate is far above the budget while the bias noise reaches the ring, and a quieter
loop peaks more, so the budget's pair still sets the peaking rows.

Figures from ``signoff sim`` of the model bench at commit ee09045 at tt, and at commit ef977f7 at slow and fast
(the same bench and circuits). Cold lock is the worst of the seven ratios and relock the worst of the one-step
pairs and walk steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Cold lock, reset to lock with the phase settled
     - at most 5 us
     - 3.81 us
     - 3.82 us
     - 3.82 us
   * - Relock after a one-step ratio change, pairs and walks
     - at most 1 us
     - 0.940 us
     - 0.909 us
     - 0.949 us
   * - Jitter-transfer bandwidth at the budget's sigma and its half, lowest and highest
     - 5 to 12 MHz
     - 7.97 to 9.78 MHz
     - 7.29 to 9.05 MHz
     - 8.92 to 10.26 MHz
   * - The same at the estimated sigma and its half
     - 5 to 12 MHz
     - 7.77 to 9.52 MHz
     - 7.12 to 8.73 MHz
     - 8.88 to 10.04 MHz
   * - Largest peaking at the budget's sigma and its half
     - at most 1.5 dB
     - 0.46, 0.88 dB
     - 0.63, 1.22 dB
     - 0.40, 0.77 dB
   * - Estimated sigma at the detector, and the largest peaking there
     - 
     - 23.2 ps, 0.16 dB
     - 16.9 ps, 0.30 dB
     - 25.6 ps, 0.13 dB
   * - zeta at the lowest alpha and the budget's sigma/2
     - 1.2 (plan)
     - 1.43
     - 1.16
     - 1.50
   * - The jitter-transfer figures with every wire load doubled (worst)
     - as above
     - 8.21 to 10.08 MHz, 0.83 dB
     - 7.00 to 9.55 MHz, 1.20 dB
     - 8.75 to 10.48 MHz, 0.79 dB
   * - Cold lock and relock with every wire load doubled (no row)
     - 
     - 3.99, 0.891 us
     - 3.85 us, and one walk step 11 to 12 of 1.098 us
     - 3.86, 0.867 us
   * - alpha from pump pulses at N = 10 and 16, beside Kp Icp R / f_out
     - 
     - 0.185, 0.187 (0.187, 0.196)
     - 0.160, 0.177 (0.162, 0.177)
     - 0.199, 0.202 (0.199, 0.206)
   * - Carry past the next reference edge at N = 10 and 16, beside R Cp alone
     - 
     - 0.051, 0.042 (0.023)
     - 0.100, 0.099 (0.073)
     - 0.019, 0.018 (0.003)
   * - Pump code the logic chose at N = 10 and 16
     - 
     - 7, 16
     - 6, 17
     - 7, 15
   * - Gain-calibration constant that would put alpha at 0.18 (the logic uses 74)
     - 
     - 75.0, 71.4
     - 79.8, 76.6
     - 69.0, 65.9
   * - Detector offset and decision time from fb (largest)
     - 
     - -2.25 ps, 56 ps (79 ps)
     - -4.25 ps, 77 ps (121 ps)
     - -1.25 ps, 42 ps (47 ps)
   * - CPU time (ngspice's share, the noise runs' share) and accepted steps
     - 12 min a corner (plan)
     - 529 s (345 s, 119 s), 108,639
     - 473 s (275 s, 132 s), 108,659
     - 849 s (538 s, 232 s), 150,087

The gain calibration's constant of 74 now puts alpha within 0.16 to 0.20 at every corner, because the
transconductor's gm times R tracks the fine gain (tracking bench, commit 96f3f12). On the previous transconductor
alpha was 0.12 at slow, where the relock 16 to 15 took 1.115 us and the peaking at sigma/2 reached 1.89 dB. With
every wire load doubled at slow one walk step, 11 to 12, took 1.098 us; no row judges relock with doubled wires.

The logic bench (``logic``, no corners) closes ``ctrl`` around the plant in Icarus under cocotb, and runs the
Icarus reset test (``reset_tb``, every output known after reset, with and without presets). It shares no result
with other benches: its three gain sets are typed in (``tests/cases/logic_gains.toml``) from the block figures at
slow, tt and fast, with the detector's decision times of the bbpd bench (37.7, 27.2 and 20.4 ps) and each set's
tracking error, so that the calibrated alpha spans 0.115 to 0.219 in its cases. Its 67 closed-loop cases and
three runs of the model alone cover cold starts at every N with each gain set, relocks one step up and down, walks
from 10 to 16 and 16 to 10 with each set that check the pump code after every step against a fresh calibration,
a jump of four steps, two steps in quick succession, steps during search and calibration, preset starts, a refused
ratio, skewed ratio bits (R8), a first band off by one (R1), counts with clock-tree delay (R10), 100 us of lock
with noise (R3), a pinned fine DAC that must set loss of lock (R3) and, released, lock again within 5 us, lock on
64 new signs after a relock (R12), a frozen integral (F6), free-running counts (F7), forced band steps (F8),
a ring jump in lock and a dead fine DAC that must end in ``cal_fail``. A case listed in
``tests/cases/logic_misses.toml`` still runs and prints MISS, and counts under ``listed_misses`` instead of
``failures``. One case is listed: the relock 15 to 16 at the low gains takes 1.043 us, because the gear ends about
2.5 codes short and a second 64-sign judgement is needed. In ``signoff sim`` at commit ba2fc4a, with P and S
launched from fb, 66 of 67 cases passed (``failures = 0``, ``listed_misses = 1``) with no unknown output after
reset, in 128 s of CPU. Against the logic before the launch change, cold starts were the same, the mean of the 45
passing relock steps rose from 0.822 to 0.835 us and the worst from 0.979 to 0.988 us (walk 16 to 10, step 11 to
10).

Random jitter
-------------

The random jitter is an estimate from simulated sensitivities and device noise, never from a noiseless
transient. The model cards carry no noise parameters, so BSIM-CMG's default flicker and thermal noise apply to
every figure here. The model bench estimates it at N = 10 and 16 at every corner:

* The ring's impulse sensitivity comes from 20 charge kicks of 0.5 fC over 4 ps into one ring node in one
  transient of the oscillator level at the lock codes, at phases 0.382 of a cycle apart and at least 1.25 cycles
  apart, against the unkicked run. Three doubled kicks check that the phase shift is linear in the charge.
* The ring's device noise comes from ``.noise`` (without KLU) at 16 points over the cycle, each device held by DC
  sources at the node voltages of the free run. White noise is weighted by the rms of the ISF and flicker by its
  mean, with the eight nodes counted alike.
* Bias, pump, prop and both DACs give their noise current into vring from ``.noise`` at the loop's quiescent point,
  the pump weighted by its on fraction, and Kring turns it into frequency noise.
* The reference buffer, the PFD and the divider are edge jitter, the noise of a self-biased stage at its
  threshold over the slew of a short transient, times a count of stages. This is an upper estimate.
* Each source is shaped by its own transfer function from the model at the corner's gains (1 - H for sources in
  the loop, H for the reference side), the fine DAC's quantization term is added, and the sum is integrated from
  100 kHz to 125 MHz.

Figures from the model bench runs above, at N = 10, the worse ratio at every corner:

.. list-table::
   :header-rows: 1

   * - Source, rms jitter
     - Budget (plan)
     - tt
     - slow
     - fast
   * - All sources (``random_jitter``, at most 5 ps; stretch 4 ps)
     - 2.8 ps
     - 26.9 ps (missed)
     - 22.3 ps (missed)
     - 28.7 ps (missed)
   * - Bias core, through the DAC mirrors
     - 
     - 26.5 ps
     - 21.8 ps
     - 28.4 ps
   * - Ring, thermal and flicker
     - 2.0 ps
     - 3.75 ps
     - 3.82 ps
     - 3.73 ps
   * - Band and fine DACs' own devices
     - 1.5 ps
     - 1.73 ps
     - 1.66 ps
     - 1.36 ps
   * - R, transconductor and pump
     - 1.0 ps
     - 1.30, 0.49, 0.28 ps
     - 1.38, 0.53, 0.31 ps
     - 1.25, 0.46, 0.24 ps
   * - Reference buffer, PFD and divider
     - 0.8 ps
     - 0.03, 0.06, 0.07 ps
     - 0.05, 0.08, 0.09 ps
     - 0.02, 0.04, 0.05 ps
   * - Fine DAC quantization
     - 0.3 ps
     - 0.17 ps
     - 0.19 ps
     - 0.16 ps
   * - ISF rms and dc, q_max
     - 
     - 0.42, 0.26, 12.6 fC
     - 0.30, 0.18, 9.3 fC
     - 0.54, 0.34, 15.5 fC

The constant-gm core's noise sets the jitter: it is mirrored about 50 times into the ring current through the
band and fine DACs with no filter, and it is about 25 times the budget's whole figure. The ring alone gives 3.7 to
3.8 ps at N = 10 and 2.1 to 2.2 ps at N = 16, so without the bias term the sum would lie near the limit. A filter
on vbp, with a bypass while the bias settles at cold start, is the planned fix and is not built (pending:
``ridal:spec:random_jitter``). The plot ``doc/plots/phase_noise_fast.png`` shows the phase noise by source at
fast, N = 10, from the model bench at commit b4527bf (the previous transconductor, 29.9 ps in all), and is
generated by ``scripts/plots.py phase_noise:CORNER`` from the bench's ``phase_noise.csv``.

Bench cost
----------

Every bench prints its CPU time (``cpu_s``) and accepted steps (``steps``). The table gives them from the
``signoff sim`` runs named in the sections above, on 8 cores with up to eight simulations at once. A run is one
corner. The osc and model benches run six times, because the doubled-wire rows rerun them, and the planted faults
rerun the logic bench once, the model bench at each corner and the osc bench at each corner. The same code has
taken up to twice the CPU on another machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a run
     - Accepted steps a run
     - CPU in CI
   * - loop
     - 3
     - 1,953 s tt, 1,914 s slow, 3,115 s fast (the whole loop at 1 ps)
     - 254,901 tt and slow, 330,487 fast (presets left out)
     - 116.4 min
   * - lock (tt)
     - 1
     - 1,999 s (49 cycles)
     - 117,261
     - 33.3 min
   * - model
     - 6, and 3 for the planted pump fault
     - 473 to 849 s (849 s at fast, whose grid runs at 2 ps), ctrl under cocotb and the noise runs included
     - 108,639 to 108,659, and 150,087 at fast
     - 57.1 min for its rows, about 31 for the fault
   * - osc
     - 6, and 3 for the planted ring fault
     - 313 to 468 s (468 s at fast, where 4 ps stalls and the sweep runs at 2 ps)
     - 40,134 to 40,136, and 70,858 at fast
     - 36.2 min for its rows, about 23 for the fault (431, 424 and 541 s at tt, slow and fast in
       ``signoff sim`` on the patch, the band set's ends read again over 10 ns windows)
   * - divider
     - 3
     - 577 to 603 s
     - about 199,000
     - 29.5 min
   * - tracking
     - 3
     - 126 to 269 s (slow and fast rerun typical as their reference)
     - 29,870 to 59,754
     - 10.4 min
   * - pfd_pump
     - 3
     - 97 to 205 s
     - 67,664 to 165,450
     - 6.8 min
   * - bbpd
     - 3
     - 90 to 92 s (CI run of commit c6a7ae0, same blocks)
     - about 128,600
     - 4.6 min
   * - vpref
     - 3
     - 15 to 29 s
     - 1,452 to 2,651
     - 1.0 min
   * - prop
     - 6, and 3 for the planted wire fault
     - 11 to 23 s (``signoff sim`` at commit f7bdaed)
     - 1,612 to 2,811
     - 1.7 min
   * - logic
     - 1, and 1 for the planted sign fault
     - 128 s (Icarus under cocotb, no time steps)
     - none
     - 4.0 min
   * - monitor_ref
     - 1
     - 0.1 s (Python, no time steps)
     - none
     - 0.0 min
   * - band_ends
     - 11
     - 53 to 155 s (commit 84a686d)
     - 6,091, and 12,165 at -40 °C at fast
     - 16.5 min
   * - drift
     - 3
     - 243 s tt, 283 s slow, 394 s fast (commit 84a686d)
     - 24,047, and 30,420 at fast
     - 15.3 min
   * - Sum
     - 
     - 
     - 
     - about 387 min

signoff starts its runs in the order of the rows, eight at a time, and the locked file lists the whole-loop rows
first, so the lock bench and the three loop runs start at once and the rest fill the other cores. The loop bench
at fast is the longest run, because its transistor run stalls at 2 ps there and runs at 1 ps. The planted faults
run after every bench has ended. In the clean-clone CI run of commit ae979dd the loop bench at fast took 2,994 s,
its settling run then still before the transistor run, and the planted pump fault's model bench ran at tt and
slow together and at fast once slow had ended, 1,449 s in all, for 74 min 34 s of CI. The settling run now runs
beside the transistor run. Every bench's time-out is at most 75 minutes. The whole transistor loop costs about 9 s of CPU a nanosecond of loop time at 2 ps
(1,043 s for the 116 ns of the transistor run at tt) and about 15 s at 1 ps.
