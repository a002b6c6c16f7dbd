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
the pump off. After reset the logic calibrates the loop by itself: it waits about 0.42 us for the bias with the
filter of the DAC gate line bypassed, finds the band on ring-cycle counts, measures the fine DAC's gain and sets the pump code and the starting fine code from it,
then opens the filter's bypass and closes the loop in geared acquisition. The PFD and pump correct each reference cycle through the resistor
and the transconductor, and the bang-bang detector steps the integral accumulator, whose top ten bits drive the
fine DAC. ``lock`` rises once the detector's signs balance and the ring count lies within one clk_div8 edge of
16 N, so a loop that slips cycles at a smaller frequency error also shows lock. A one-step change of ``ratio``
relocks without a search. A larger change, or a loss of lock, bypasses the filter again and waits the bias wait
before it searches. With ``preset_en`` high at reset the logic skips the search and calibration and starts from
the preset codes, in geared acquisition, or in tracking with ``preset_track``.

Results
-------

The table gives every row of the specification and every row of the project's own with its worst figure at each
corner over the row's crossings and wire loads, the margin of the worst to its limit (negative where missed),
where the figure comes from and the run that made it. "CI" names the spec stage of a clean-clone CI run and
"sim" a ``signoff sim`` run of the bench, each at the commit given. Doubled wire loads stand in for the layout's.
Rows marked pending are listed with their reasons in ``signoff/pending``. The goal ``power_with_logic_mw`` adds
the logic's power from the flow to the analog power of the whole loop at typical: 1.21 mW and 5.13 mW give
6.34 mW against 13 mW.

.. include:: results.rst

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
   * - mon_win[2:0], mon_min[9:0], mon_max[9:0]
     - in
     - frequency monitor window of 16 times 2 to the mon_win reference cycles (codes above 4 act as 4), and the
       limits of its reading
   * - preset_en, preset_band[4:0], preset_fine[9:0], preset_icp[4:0], preset_track
     - in
     - presets loaded at reset for benches, and whether to start in tracking rather than geared acquisition. A
       preset start from a running loop with a reset shorter than the bias wait can leave the ring off
       frequency, and tracking does not pull it in.
   * - lock, lol
     - out
     - phase lock, and loss of lock, sticky until reset
   * - cal_fail, ratio_bad
     - out
     - calibration refused (the loop is left with the pump off), and a ratio outside 10 to 16 refused
   * - fine_rail_hi, fine_rail_lo
     - out
     - the integral accumulator at a rail
   * - mon_count[9:0], mon_flag
     - out
     - the frequency monitor's held reading in clk_div8 edges, and its flag
   * - bias_fast
     - out (to bias)
     - high in reset and from every search request through the bias wait, band search and calibration, when
       the DAC gate line's filter is bypassed, low from acquisition on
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
     - R from vp to vpref with Cp across it, and a low-density PMOS transconductor (200 fins, 56 uA at rest)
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
     - DAC reference summed from a PTAT share (an NMOS constant-gm core, T/R) and a Vgs/R share over a copy of R
       (falling with temperature), weighted 9:10 so that the oscillator at fixed codes drifts least; the DAC gate
       line vbp low-passed by 125 kOhm and 200 pF (6.4 kHz); while bias_fast is high a narrow transmission gate
       and sixty extra bias slices drive the line, with a wide gate for the first 117 to 296 ns of the bias wait,
       and the slices fade over about 200 us once bias_fast falls; ibias for the pump from the same sum; a PMOS constant-gm reference
       at the transconductor's density whose resistor copies R, so gm of the transconductor times R holds over
       corners; and vpref held by a local loop (an 80-fin copy of the transconductor's density senses it and a
       128-fin follower absorbs the current through R)
     - bias_fast, ibias, vbp, vbg, vpref, vdd, vss
   * - ring
     - four-stage pseudo-differential ring, current-fed through vring, 256-fin main and 192-fin latch devices,
       about twice the current of the first ring for half its noise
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
     - the modes RESET, SEARCH, CALIBRATE, ACQUIRE, TRACK, RELOCK and FAIL (``ctrl.mode`` 0 to 6); band search
       starts 24 window ticks after reset, and a search asked for in ACQUIRE, TRACK or RELOCK waits as long in
       SEARCH with bias_fast high
   * - band_search
     - five successive-approximation steps and a neighbour check on 16-cycle counts; records the band step
   * - gain_cal
     - 128-cycle counts at fine 0 and 1023 give the fine span dc of the home band, and 64-cycle counts the span at
       the two of bands 2, 12 and 22 farthest from it. fine = 1023 (128 N - c0) / dc, icp = 108 N / dc, and the
       tracking shift is 4, less one when dc > 5 N and one more when dc > 10 N; the gear's base is 4, or 3 when
       dc > 7 N. A band or ratio change takes dc from a piecewise line through the three spans. A dc under 32
       or a target outside the span is refused (``cal_fail``, pump off)
   * - integral
     - 18-bit saturating accumulator, fine code in its top ten bits with first-order dither; the geared step
   * - lock_detect
     - lock when the 64 signs after the gear returns sum within 32, four 16-cycle windows in a row lie within 8
       ring cycles (one clk_div8 edge) of 16 N, and the fine code is more than 16 codes from a rail; sticky loss of
       lock on two windows in a row 16 ring cycles off, the sum of the last 256 signs past 224 twice in a row, or
       the fine code within 16 codes of a rail. These rules act only in tracking after lock. A loss of lock starts
       a search again after the bias wait, and ``lol`` stays set until reset
   * - ratio_qual
     - takes the ratio after four equal samples and refuses one outside 10 to 16 (``ratio_bad``)
   * - divider_launch
     - hands the P, S word from clk_div8 to fb by a request toggle, launches it on fb's falling edge, and returns
       an acknowledge toggle; a changed word is offered again once the last is acknowledged, and the start code
       shows from reset until the first launch
   * - shift_divide, shift_multiply
     - the shift-and-add division and multiplication of calibration and relock
   * - freq_monitor
     - clk_div8 edges between the reference's captures over abutting windows of 16 to 256 reference cycles, held
       and flagged against mon_min and mon_max, in every mode

Geared acquisition starts four shifts above the gear's base after a calibration or a preset (one code a pair at a
base of 4) and six above after a relock or a rail step. After a calibration, relock or rail step it holds its first
20 sign pairs while the proportional path pulls the phase in, then steps on each pair of equal signs. At a reversal of the pair sign it takes back the loop's
lag, at most three pairs of the old step and no more than it has stepped since the last reversal, and cuts the
step: a quarter from four shifts above tracking and up, a half below. After a small halving two pairs neither
reverse nor set the direction. At two shifts above the base a level pair counts as a reversal, and at one shift
above only when the last four pairs lean by at most two. The gear ends on such a turn one shift above its base;
the integral then steps 16 pairs at two shifts and 16 pairs at one shift above the base, which takes out the 1 to
3 codes the gear can leave, and drops to the tracking step. The mode then becomes TRACK and lock is judged. A fine
code at a rail during acquisition steps the band and recentres the code.

A one-step change of the ratio relocks. The pump code, the fine gain and the tracking step are rescaled for the
new N from the span of the new band, the band walks by the recorded band step and the fine code by the calibrated
gain, then one 16-cycle count runs with the pump off and sets the fine code from its reading. If that landing lies outside the fine range, the band step is derived again from the count
and the walk is repeated once, without another count, before the gear starts. Any larger change searches again,
after the bias wait.
P and S leave clk_div8 on the edge at which the ratio is taken and reach the counter on fb's falling edge, one to
two fb periods later. The launched code arrives at least 573 ps before the next reload at 4.4 GHz (divider bench at
tt, slow and fast, commit ba2fc4a), so no feedback period loads a mixed code. Note that the path from the
synchroniser on fb's rising edge to the launch register on its falling edge is a half-cycle path, at least 680 ps
at 4.4 GHz.

Yosys (``synth -top ctrl; check -assert``) maps the logic to its generic cells with no warning that fails the
check. The section Logic through the flow gives the logic on the kit's cells.

Frequency monitor
-----------------

The monitor counts clk_div8 rising edges over abutting windows of 16 times 2 to the ``mon_win`` reference cycles.
It reuses the count that the reference domain captures every four reference cycles for band search, so a reading
counts the whole div8 cycles begun between two captures, and a locked loop reads 2N in a 16-cycle window. The
first window opens on the first capture after reset, and the monitor runs in every mode of the sequencer, band
search and calibration included. Each reading is held until the next window closes and shows three to five
logic periods after its last capture. Both outputs read 0 from the asynchronous reset until the first window
closes.

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Function
   * - mon_win
     - 3 bits, in
     - window of 16, 32, 64, 128 or 256 reference cycles for codes 0 to 4, taken as each window opens. Codes 5 to
       7 act as 4, which keeps a ring below 8 GHz from wrapping the reading
   * - mon_min, mon_max
     - 10 bits each, in
     - limits of the reading, taken as each window closes
   * - mon_count
     - 10 bits, out
     - clk_div8 edges in the last window closed, 2N times 2 to the mon_win for a locked loop
   * - mon_flag
     - 1 bit, out
     - high while the held reading lies outside mon_min to mon_max

One count is 125 MHz of ring frequency in a 16-cycle window and 7.8 MHz in a 256-cycle window. The monitor's
Python reference (``ridal/monitor.py``) gives 326.4 over twenty 256-cycle windows for an input at 10.2 times the
reference (monitor_ref bench). The cocotb test ``tests/logic/test_monitor_rtl.py`` reads every window code of the
RTL against that reference at ring frequencies from 6.64 to 24.3 times the reference, with reset released at
eight points of the reference and capture cycles, and both flag sides. The loop bench reads one 16-cycle window
of its transistor run at every corner through the co-simulated logic (row monitor_count).

Logic through the flow
----------------------

The flow bench takes ``ctrl`` from ``rtl/`` through the kit's stock OpenROAD flow (ORFS, platform asap7) in one
script, ``benches/flow.py``, with its design settings in ``flow/config.mk`` and its constraints in
``flow/ctrl.sdc``. Synthesis maps to the slow cells, and timing repair sees the slow and fast Liberty. refclk is
timed at 250 MHz, fb at 640 MHz and clk_div8 at 800 MHz, the top of the plan's logic clock, as unrelated clocks,
because every crossing passes a toggle synchroniser, a Gray count or a word held still until it is loaded. Every
port has a fifth of its clock period as budget, and a 5% derate (0.95 early, 1.05 late) applies at both corners.
After detailed routing the bench reads the extracted parasitics, reports setup (with recovery) and hold (with
removal) at the slow and fast corners, and estimates power at the typical corner at 800 MHz with OpenSTA's
default activity. Note that the kit's Liberty corners are SS at 0.63 V and 100 C, TT at 0.70 V and 25 C, and FF
at 0.77 V and 0 C, not the loop's corners.

.. figure:: plots/logic_layout.png
   :width: 60%

   Routed logic, 69.41 um square (``scripts/layout_png.py`` from the flow bench under ``signoff sim`` on the
   files of commit 843e9ca).

Figures from ``signoff sim`` of the flow bench on the files of commit 843e9ca:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Routing violations after detailed routing (``flow_violations``)
     - 0
     - 0
   * - Worst setup slack at slow and fast, 5% derate (``flow_setup_slack``)
     - at least 0 ns
     - -1.013 ns at slow (missed), +0.094 ns at fast
   * - Worst hold slack at slow and fast, 5% derate (``flow_hold_slack``)
     - at least 0 ns
     - +0.052 ns at slow, +0.022 ns at fast
   * - Power of the routed logic at 800 MHz, typical (``logic_power``)
     - at most 13 mW
     - 5.13 mW
   * - Logic cells, die
     -
     - 11,380 cells, 69.41 x 69.41 um at 30% utilisation

Setup misses at the slow cells. The worst path is gain_cal's span taken from the scaled band through a multiply
and an add in one cycle (-1.01 ns here, -0.83 ns in the run at commit b3db80a before the bias wait ahead of a
search). At b3db80a over 200 endpoints failed: that path, the integral accumulator's saturating sums (-0.57 ns),
the shift-and-add divider and multipliers, and the relock's landing code. The logic closes at about 2.1 ns at the
slow cells, longer than the 1.77 ns period at the band set's top at slow (4.51 GHz), so those paths need pipelining
before the logic can follow band search to the top bands at slow. Hold is met at both corners. The bench costs
about 1,050 s of wall time and 1,830 s of CPU on two threads, about 650 s of it detailed routing, whose first passes meet
about 1,840 metal-2 end-of-line violations at every utilisation tried from 30 to 45%.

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

This section's figures come from the circuits before the ring's doubled current, the summed DAC reference and
the filtered gate line, at the commits named in it. This release's figures for the same rows are in the
section Results.

Figures from ``signoff sim`` runs of the previous release's circuits, one bench and corner at a time: osc, tracking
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

This section's figures come from the circuits before the ring's doubled current, the summed DAC reference and
the filtered gate line, at the commits named in it. This release's figures for the same rows are in the
section Results.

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

DAC reference and band set at the crossings
-------------------------------------------

The DAC unit and the pump's ibias are mirror ratios of one sum: a PTAT share from an NMOS constant-gm core in
weak inversion and a Vgs/R share, an NMOS gate voltage held across a 4R copy by a follower loop. The shares are
weighted 9 to 10, so the sum rises about 0.04%/K, where the oscillator at fixed codes drifts least. Both shares
follow 1/R, so at the corners and crossings only the passives' spread is left. The band_ends bench reads the band
set's two ends over 10 ns windows and the DAC current per fin from an operating point of the bias with both DACs
on vbp (spec stage of the clean-clone CI of commit 791fc72).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band 0, fine 0 (at most 2.5 GHz)
     - Band 31, fine 1023 (at least 4.0 GHz)
     - DAC current per fin against typical (0.75 to 1.45)
   * - ss, -40 °C, R -20%
     - 1.90 GHz
     - 5.98 GHz
     - 1.21
   * - ss, 125 °C, R -20%
     - 2.23 GHz
     - 5.42 GHz
     - 1.29
   * - ss, -40 °C, R +20%
     - 1.38 GHz
     - 4.72 GHz
     - 0.80
   * - ss, 125 °C, R +20% (the slow corner)
     - 1.67 GHz
     - 4.51 GHz
     - 0.85
   * - ff, -40 °C, R -20% (the fast corner)
     - 1.80 GHz
     - 6.07 GHz
     - 1.25
   * - ff, 125 °C, R -20%
     - 2.24 GHz
     - 5.83 GHz
     - 1.33
   * - ff, -40 °C, R +20%
     - 1.30 GHz
     - 4.65 GHz
     - 0.82
   * - ff, 125 °C, R +20%
     - 1.67 GHz
     - 4.62 GHz
     - 0.86

The lowest margins are 10% at the top (4.51 GHz at ss, 125 °C, R +20%) and 10% at the bottom (2.24 GHz at ff,
125 °C, R -20%). The first reference, whose current followed T/R, gave 0.61 to 1.86 of typical and band sets of
1.27 to 3.28 GHz and 3.13 to 6.13 GHz at the same crossings (band_ends bench, commit 84a686d). The planted fault
``flat_share.patch`` draws the Vgs share from the PTAT core with its current kept at tt; it gives 2.66 GHz at the
bottom at ff, 125 °C, R -20% and 3.97 GHz at the top at ss, -40 °C, R +20%, so both crossing rows fail.

The DAC gate line is low-passed by 125 kOhm (times the passives' spread) and 200 pF to vdd, a corner of 6.4 kHz
at tt and 9.9 kHz at R and C -20%. While bias_fast is high, sixty extra slices at the diode's density drive the
diode node, and a narrow transmission gate (80 fins NMOS, 60 fins PMOS, slvt) shorts the resistor. A wide gate
(400 and 250 fins) shorts it too for the first part of the bias wait, until a local timer, a 0.6 pF capacitor
discharged by one fin of the sum's mirror, opens it 117 to 296 ns after the release. The slices then take out
the wide gate's charge through the narrow gate before the wait ends. When bias_fast falls the narrow gate opens,
the slices are cut from the diode node 10 ns later, and their gates discharge over about 200 us (100 MOhm and
2 pF), so that their supply current does not step. The bias_start bench ramps vdd in 10 ns with bias_fast high
for the logic's 24 ticks (384 ns counted from the ramp, the shortest wait the sequencer can give) and then lowers
it. Its supply has 1 Ohm of resistance, and each current reading is a 1 ns mean.

.. list-table::
   :header-rows: 1

   * - Figure (bias_start bench)
     - Limit (own rows)
     - tt
     - slow
     - fast
   * - Distance from the settled DAC current at the end of the wait, worst of R and C at 0.8 and 1.2
     - at most 0.03%
     - 0.00012%
     - 0.0028%
     - 0.00019%
   * - Move of the DAC current when the bypass opens, the same
     - at most 1 fine code
     - 0.081
     - 0.226
     - 0.241

These runs took 36 to 54 s of CPU each (``signoff sim`` of the bench at each corner, commit 04e8266). The same
bench on the twenty-slice bypass gave 0.60% and 26.9 codes at slow (commit 0d3b5f5).

The DAC fins' gate leakage drops across Rf, 308 to 326 uV at 125 C at slow, about 58 fine codes at R +20%. The
line reaches it over Rf times Cf, about 25 us after the bypass opens, so the loop tracks it as a slow drift. The
slices' fade moves the DAC current too, by about 0.2 code in its first 100 ns and by up to 80 codes over its
200 us at slow with R -20%, where the slices' 3.5 mA leaves the bench's 1 Ohm supply. The bench's
``leak_codes_125`` compares bias_fast high and low at DC, so with the fade it reads the supply's recovery
(-80 to +2.8 codes), not the leakage alone.

The oscillator's drift at the codes nearest 4.0 GHz, from runs of the oscillator level at -40, 25 and 125 C with
those codes held, is the drift bench's figure (``signoff sim`` at commit 26660b1, 221 to 408 s of CPU a run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - -40, 25, 125 C
     - Largest slope (own row, at most 1.5 MHz/K)
   * - tt
     - band 18, fine 404
     - 3.9844, 3.9998, 4.0460 GHz
     - 0.46 MHz/K
   * - slow
     - band 24, fine 433
     - 4.0724, 4.0265, 3.9988 GHz
     - 0.71 MHz/K
   * - fast
     - band 13, fine 560
     - 3.9999, 4.0690, 4.1773 GHz
     - 1.08 MHz/K

The first reference, whose current followed T/R, drifted 9.02, 7.47 and 10.39 MHz/K (commit 84a686d). A die
warming by 8 K now moves the ring by at most 8.7 MHz, about 31 fine codes at fast.

Corner crossings
----------------

Each block's shortest bench ran once at four crossings of the specification's ranges, outside CI, with
``make crossings`` (``signoff/crossings.toml``, ``signoff sim`` of the pfd_pump, bbpd, vpref, tracking, divider
and osc benches at commit 26660b1, two at a time, 15 to 1,399 s of CPU a run). The osc bench also ran with every
wire load doubled, which moved no band end by more than 0.04 GHz. The results, failures included, are below.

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
     - 1.38, 4.71 GHz
     - 2.14, 5.57 GHz
     - 2.23, 5.42 GHz
     - 1.29, 4.64 GHz
   * - Least band overlap, largest phase spacing error (osc)
     - 10%, 0.5 ps
     - 52.3%, 0.087 ps
     - 57.5%, 0.065 ps
     - 56.2%, 0.054 ps
     - 55.3%, 0.109 ps
   * - Headroom across the DACs at 4.4 GHz (osc)
     - 120 mV (plan)
     - 198 mV
     - 264 mV
     - 211 mV
     - 302 mV
   * - Pump unit current, up and down mismatch (pfd_pump)
     - none set, at most 5%
     - 1.98 uA, 1.07%
     - 3.19 uA, 3.13%
     - 3.21 uA, 2.35%
     - 2.08 uA, 2.54%
   * - Dead zone, largest code step from 8 up (pfd_pump)
     - 1 ps, 12%
     - 0, 11.76%
     - 0, 11.50%
     - 0, 11.53%
     - 0, 11.74%
   * - Tracking of Kp*Icp*R, transconductor gm (tracking)
     - within 8%
     - -3.52%, 1143 uS
     - -4.21%, 1893 uS
     - -12.66% (missed), 1649 uS
     - +11.59% (missed), 1352 uS
   * - Detector zero (bbpd), vpref's share (vpref)
     - 15 ps, 5%
     - -1.63 ps, 0.32%
     - -3.38 ps, 0.61%
     - -4.13 ps, 0.95%
     - -1.13 ps, 0.27%
   * - Wrong feedback periods, stops, div8 errors, highest clock (divider)
     - 0, 0, 0, 4.4 GHz
     - 0, 0, 0, 5.3 GHz
     - 0, 0, 0, 5.3 GHz
     - 0, 0, 0, 5.3 GHz
     - 0, 0, 0, 5.3 GHz

The band set covers 2.5 to 4.0 GHz at every crossing, and the pump's unit current spans 1.98 to 3.21 uA against
2.52 uA at tt, where the first reference gave 1.60 to 4.60 uA. On that first reference the osc bench at
fast_rhigh printed no figure because the bench stopped on a window with one edge; the band_ends bench later
showed that the ring runs at every band there and the band set topped out at 3.28 GHz (commit 84a686d).

Tracking still misses at the two crossings where temperature and R pull the same way, -12.7% at ss, 125 °C,
R -20% and +11.6% at ff, -40 °C, R +20%. The DAC and pump densities now hold within 0.80 to 1.33 of typical, so
what is left is the transconductor's gm against the fine DAC's gain at those densities. This case is listed in
``signoff/pending`` (``crossing_tracking``).

Whole loop at typical
---------------------

On this release's circuits the lock bench gives the figures below (``signoff sim`` of the lock bench at tt,
commit a861579). The bench aims its fine code from the oscillator chain alone and starts the loop from the
chain's operating point at the presets, so the presets land 0.083 MHz from 4.0 GHz (band 18, fine 431, icp 16).
The clean-clone CI of commit 791fc72 aimed from a held run of the loop instead, and gave 7.53 ps, -1.46 ps with
12 late and 4 early signs, and 3,372 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure (lock bench, tt)
     - Limit
     - This release
   * - Peak-to-peak time error over the last 32 of 49 cycles
     - at most 10 ps
     - 6.35 ps from an 84.9 ps start
   * - Mean error over the last 16 cycles, their signs
     - -15 to 15 ps, at least 1 of each
     - -1.37 ps, 12 late and 4 early
   * - Decay a cycle before the first zero crossing, alpha set
     - none set
     - 0.816, 0.179
   * - Power of the analog blocks over the last 32 cycles
     - at most 13 mW
     - 1.212 mW
   * - CPU time and accepted steps, presets included
     - 75 min (time-out)
     - 2,705 s, 117,282 (45 min wall on 8 cores at a load average near 20)

The rest of this section's figures come from the circuits before the ring's doubled current, the summed DAC
reference and the filtered gate line, at the commits named in it.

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

Figures from ``signoff sim`` of the lock bench at tt at commit 51e6d1d, the previous release's circuits.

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

The lock transient plot (``doc/plots/lock_tt.png``) and the tuning curves (``doc/plots/tuning_tt.png``) are
generated by ``scripts/plots.py`` (``make plots``) from the lock bench's ``lock_error.csv`` and the osc bench's
``osc_tuning.csv`` of the spec stage of the clean-clone CI of commit 791fc72; the first shades the 32 and the 16
cycles judged.

.. figure:: plots/lock_tt.png
   :width: 70%

   Time error of the whole transistor loop at typical (lock bench).

.. figure:: plots/tuning_tt.png
   :width: 70%

   Band set at fine 0 and 1023 at typical (osc bench).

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
bench does, and aims every fine code from the chain's reading alone.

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
review case R11 asks. The bench measures the detector's zero and the PFD's zero from two bbpd decks, and sets
the fine code so that the loop holds the PFD at the skew between the two zeros with the alpha that the pump code
sets from the block figures. It runs 24 reference cycles: the spur record over cycles 2 to 9, a 50 ps step of the
reference at cycle 10, and the response to cycle 23. The frequency monitor's 16-cycle window that it reads opens
at the first capture once the ring and divider run (cycle 5) and closes at cycle 21. Alpha and carry come from
pump pulses at the run's codes, and the sign-level model at those gains runs the same step.

The bench keeps two simulations at once. The main line runs the preset search, the chain's operating point at
the run's codes and the transistor run. Beside it, one at a time, run the detector decks (during the preset
search), then the settling run in a folder of its own, then the two pump-pulse runs, so the bench takes about as
long as its preset search and transistor run. The monitor's reading shows three to four logic periods after its
window closes, 105.6 ns into the 116 ns run at fast, so a run split into a monitor part and a step part would
not be shorter than this one, and it would cost a second run-in and start. The transistor run at fast stays at
a largest step of 1 ps: the loop deck held in reset stopped with a time step too small 0.41 ns into the run at
2 ps, from the chain's operating point as well.

Figures from ``signoff sim`` of the loop bench at fast on commit bd286db and at tt on commit 426325d. The machine
ran at a load average near 20 on its 8 cores through both runs.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench)
     - Limit
     - tt
     - fast
   * - Settling run, peak-to-peak over the last 32 cycles (``lock_every_corner``)
     - at most 10 ps
     - 6.71 ps
     - 8.68 ps
   * - Its mean error and last 16 signs, late and early (``settle_signs``, the fewer)
     - at least 1
     - -0.75 ps, 15 and 1
     - -0.02 ps, 14 and 2
   * - Transistor run, ring cycles per feedback period against N (``lock_count``)
     - 0
     - 0
     - 0
   * - Transistor run, both paths correct the 50 ps step the right way (``lock_sign``)
     - 1
     - 1 (vp -2.56 mV, fine +0.50 code)
     - 1 (vp -1.14 mV, fine +0.26 code)
   * - Transistor run, largest spur at a reference offset before the step (``reference_spur``)
     - at most -32 dBc
     - -58.1 dBc
     - -61.3 dBc
   * - Transistor run, 16-cycle monitor reading against 2N (``monitor_count``)
     - at most 1
     - 32 for 32
     - 20 for 20
   * - Transistor run against the model on the step, as a share of 50 ps (``model_agreement``)
     - at most 20%
     - 3.09%
     - 1.18%
   * - Transistor run before the step: mean error, drift a cycle, signs late and early, detector's zero
     - 
     - +0.81 ps, +0.78 ps, 7 and 1, -2.25 ps
     - -0.73 ps, +0.54 ps, 6 and 2, -1.25 ps
   * - alpha from the pulses and set, carry, model delay in cycles
     - 
     - 0.178 and 0.179, 0.055, 2.76
     - 0.234 and 0.173, 0.023, 3.79
   * - CPU: presets, detector, start, transistor run (largest step), pulses, settling run
     - 
     - 143, 55, 2, 1,300 s (2 ps), 102, 780 s
     - 265, 52, 4, 2,372 s (1 ps), 270, 757 s
   * - CPU of the whole bench, its wall time
     - 75 min (time-out)
     - 2,377 s, 24.2 min
     - 4,068 s, 50.7 min

The loop bench at slow (commit 3ba8072) failed in the settling run's divider deck, which had no operating point
with a 1 TOhm or 10 GOhm shunt, after its transistor run had taken 1,134 s of CPU. That deck keeps the divider
bench's 1 GOhm from commit 41c6ea2, and the bench has not been run at slow since.

The rest of this section's figures come from the circuits before the ring's doubled current, the summed DAC
reference and the filtered gate line, at the commits named in it.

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
presets, with reset held, would start it at the zero; that case is not built yet.
At fast the integral path's correction of the step is too small to read: the dithered fine code moved by 0.01
code over the response, against the 0.1 to 0.25 code that about seven late signs at shift 3 and a delay of 3.8
cycles should give, within the dither's noise and masked by the drift before the step, so ``lock_sign`` misses
there while the proportional path corrects the right way. At tt the monitor read 32 for 2N = 32 (``monitor_error``
0, ``signoff sim`` of the loop bench at commit 02130b9), its window open from 31.94 to 95.89 ns and its reading
shown from 102.76 ns. The monitor's extra bridge moved ``step_error_pct`` from 3.486 to 3.478% there, because the
reading's one change adds time-step breakpoints to the response, and no other figure beyond its seventh digit.

Oscillator chain against the loop
---------------------------------

The lock and loop benches aim their fine code from the oscillator chain alone, so the chain must predict the whole
loop at the same codes. The freerun case bench (``make cases``, outside CI) checks that at every corner. It finds
the presets as the lock bench does, reads the chain at those codes at the loop's 2 ps step, and runs the whole
loop at the same codes with reset held and the reference parked, from the chain's operating point and with the
DAC gate line held at that point through the start (design failures, "Gate line kicked by the loop's uic
start"). The loop is read over 8 to 24 ns, at 1 ps at fast as the loop bench runs there.

Figures from ``signoff sim`` of the freerun case bench at commit bd286db:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Presets (band, fine) at N = 16, 16, 10
     - 18, 431
     - 24, 462
     - 3, 422
   * - Chain's prediction at the presets
     - 4.000083 GHz
     - 3.999938 GHz
     - 2.499880 GHz
   * - Chain read at the presets, 6.1 to 7.9 ns
     - 4.000049 GHz
     - 3.999844 GHz
     - 2.499806 GHz
   * - Whole loop held in reset (fb times N)
     - 3.999646 GHz (3.99964)
     - 4.000090 GHz (4.00009)
     - 2.500090 GHz (2.50009)
   * - Held loop against the prediction (limit of the plan 0.05%)
     - -0.011%
     - +0.004%
     - +0.008%
   * - DAC gate line, loop against chain over the windows
     - +14 uV
     - -5 uV
     - +6 uV
   * - CPU of the held run, of the whole bench
     - 313 s, 543 s
     - 321 s, 561 s
     - 474 s, 818 s

The chain at fast shunts every node with 10 GOhm in place of 1 TOhm, since it has no operating point at -40 C
with 1 TOhm (design failures). That pulls the gate line by about 20 uV there, which is inside the figure above.

Before the gate line was held, the same bench gave -0.144% at tt and -0.041% at slow with the loop started from
the bias deck's operating point and the chain's 1 TOhm shunts of commit 604c4db, and -0.50% at fast, where
that start takes the bias diode's voltage. The held loop's gate line then sat 157 uV, 79 uV and 391 uV above the
chain's, most of it the start's kick. With the chain's former 1 GOhm shunts the clean-clone CI of commit 303cba3
read -0.37% at tt. At 4 ps the trapezoidal rule slows a ring by about (2 pi f h)^2/12, 0.08% at 4 GHz, so the osc
bench reads every band edge about 0.07% low, far inside the margins of the range rows, and the preset search
reads its final code at 2 ps.

Loop model and logic bench
--------------------------

This release's model and logic bench figures are in the README's results table (spec stage of the clean-clone
CI of commit 791fc72). The rest of this section's figures come from the circuits before the ring's doubled
current, the summed DAC reference and the filtered gate line, at the commits named in it.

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

Band search from a running loop
-------------------------------

A ratio change of more than one step and a loss of lock raise bias_fast from tracking. By then the bias slices'
gates have faded through Rfade and Rtr has recharged the settling timer, so the wide bypass opens and the sixty
slices rejoin the diode node with their gates low. The DAC current collapses and recovers within about 200 ns.
The sequencer therefore holds such a search in SEARCH with bias_fast high, the pump off, the band held and the
fine code at mid, for the same 24 window ticks as after reset (0.37 to 0.38 us), and only then starts band
search.

The bias_rise bench (``bias_rise``, every corner) covers both parts. A transistor run of bias, pump, prop and
both DACs at band 18, fine 437 and pump code 16, with the DACs and prop feeding supplies held at 0.43 V, starts
from the operating point with bias_fast low and raises it through a kit inverter. The DAC current after the
rise, as a share of its settled value in 2 ns bins over 700 ns, is replayed by the logic bench's plant after
every rise of bias_fast, and what is left at a fall decays over Rf Cf. The plant turns the share into fine codes
with the band DAC's base of 250 fins and unit of 40 fins at 0.08 fin a code, and moves the ring along the fine
DAC's gain. A cold start raises no edge of bias_fast in the plant, since bias_fast is high from reset, and the
bias_start bench covers it. ``ctrl`` locks from a cold start at 16 or 10 on the corner's gain set of the logic
bench (the low set at slow, the high set at fast), then the ratio changes to 12 or 14, or the fine DAC is pinned
8 MHz off until loss of lock and released, with two noise seeds each. The row ``search_from_lock`` counts the
cases that do not end in settled lock within 8 us.

Figures from ``signoff sim`` of bias_rise at tt, slow and fast, at commit 92cad63 for the logic without the wait
and on the files of commit 843e9ca for the rest.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - DAC current against its settled value 30, 100, 200 and 690 ns after the rise, in fine codes
     - -8,415, -63.6, -7.2, -7.4
     - -5,465, -929, -5.4, +9.5
     - -6,855, -32.1, -32.0, -31.9
   * - Fine code of the DAC current
     - 87.5 nA
     - 79.0 nA
     - 108.1 nA
   * - Cases without lock, logic without the wait
     - 2 of 6
     - 2 of 6
     - 2 of 6
   * - Cases without lock, this release
     - 0 of 6
     - 0 of 6
     - 0 of 6
   * - Change or release to settled lock, worst
     - 3.92 us
     - 3.99 us
     - 3.98 us
   * - CPU of the bench
     - 42 s
     - 42 s
     - 46 s

Without the wait, ratio 16 to 12 ended at band 16 with ``cal_fail`` for both seeds at every corner, because the
search's first 16-cycle count at band 16 fell inside the collapse, read the ring slow and kept bit 4. The changes
from 10 to 14 and the loss of lock locked. With the wait, every case locks 3.78 to 3.99 us after the change or
the release. The planted fault ``search_at_once`` starts the search at once again and must fail the row.

Random jitter
-------------

The random jitter is an estimate from simulated sensitivities and device noise, never from a noiseless
transient. The model cards carry no noise parameters, so BSIM-CMG's default flicker and thermal noise apply to
every figure here. The model bench estimates it at N = 10 and 16 at every corner:

* The ring's impulse sensitivity comes from 20 charge kicks of 0.5 fC over 4 ps into one ring node in one
  transient of the oscillator level at the lock codes, at phases 0.382 of a cycle apart and at least 1.75 cycles
  apart, against the unkicked run. The kicks are placed on the unkicked run's own rising crossings of that node,
  and each shift is read from one cycle after its kick. Six doubled kicks, each whole cycles after its single
  twin at the same phase, check that the phase shift is linear in the charge.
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

Figures from the model bench at N = 10, the worse ratio at every corner (``signoff sim`` of the model bench at
commit f8b6e99 at each corner):

.. list-table::
   :header-rows: 1

   * - Source, rms jitter
     - Budget (plan)
     - tt
     - slow
     - fast
   * - All sources (``random_jitter``, at most 5 ps; stretch 4 ps)
     - 2.8 ps
     - 5.81 ps (missed)
     - 6.06 ps (missed)
     - 5.55 ps (missed)
   * - Bias, nearly all of it the gm reference through vpref
     - 
     - 4.88 ps
     - 5.11 ps
     - 4.61 ps
   * - Ring, thermal and flicker
     - 2.0 ps
     - 2.57 ps
     - 2.71 ps
     - 2.56 ps
   * - Band and fine DACs' own devices
     - 1.5 ps
     - 1.06 ps
     - 0.97 ps
     - 0.98 ps
   * - R, transconductor and pump
     - 1.0 ps
     - 1.38, 0.37, 0.29 ps
     - 1.42, 0.39, 0.36 ps
     - 1.35, 0.35, 0.23 ps
   * - Reference buffer, PFD and divider
     - 0.8 ps
     - 0.03, 0.06, 0.07 ps
     - 0.05, 0.08, 0.09 ps
     - 0.02, 0.04, 0.05 ps
   * - Fine DAC quantization
     - 0.3 ps
     - 0.24 ps
     - 0.21 ps
     - 0.28 ps
   * - q_max of the ring's impulse sensitivity
     - 
     - 21.2 fC
     - 17.3 fC
     - 29.8 fC

The ring at twice its current and the filtered DAC gate line took the estimate from 22 to 29 ps to 5.6 to 6.1 ps.
What is left of the bias term is the gm reference, whose core reaches the ring through vpref and the
transconductor with no filter. A bypassed 6 kHz filter on that line gave 3.62 to 3.75 ps in a draft that is not in
this release (design failures, The gm reference's noise through vpref). The row stays pending with its attempts
(``ridal:spec:random_jitter``). The plot ``doc/plots/phase_noise_slow.png`` shows the phase noise by source at
slow, N = 10, the worst corner, from the same run, and is generated by ``scripts/plots.py phase_noise:CORNER``
from the bench's ``phase_noise.csv``.

.. figure:: plots/phase_noise_slow.png
   :width: 70%

   Phase noise by source at slow, N = 10, an estimate from .noise and the ring's ISF with BSIM-CMG's default
   noise (model bench).

Mismatch of the proportional gain
---------------------------------

Gain calibration sets the pump code from a reading of the proportional path itself, so the raw spread of gm*R
and of the pump unit sets the range the code must span, and what the reading misses sets alpha. The gm_mc bench
reads the transconductor's gm as the prop bench does, at 1 MHz with vring held, and the pump and fine DAC units,
with a threshold offset (``delvtrand``) on every device of bias, prop and pump. The sigma is 20 mV for a minimum device (one fin, 20 nm), scaled by the square root of the
area. The bench runs at tt over 20 fixed seeds. The ring, both DACs' own devices, the resistors and the
capacitors carry no mismatch, so the figures leave them out.

Figures from ``signoff sim`` of the gm_mc bench at commit 08cb8ff, tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (the project's own)
     - Value
   * - Sigma of gm*R (``gm_mismatch``)
     - at most 4%
     - 36.0% (missed), worst seed -71.2%
   * - Sigma of gm*R times the pump unit over the fine unit (``alpha_mismatch``)
     - at most 4%
     - 38.4% (missed), worst seed -70.5%
   * - Sigma of the pump unit and of the fine DAC unit
     - 
     - 22.4%, 16.1%

Nearly all of gm*R's spread is the gm reference's NMOS mirror (design failures, The gm reference's mismatch in
its NMOS mirror). Three resized references were run through the gm_mc, prop, vpref, bias_start and tracking
benches, and none is taken, because each moves gm*R at slow further below typical than the tracking row allows.

.. list-table::
   :header-rows: 1

   * - Attempt (commit)
     - Sigma of gm*R
     - Sigma of alpha
     - Tracking at slow (within 8%)
   * - Mirror at 36 fins and 2 um, K = 2.1 (20f48d3)
     - 15.3%
     - 16.6%
     - -8.81%
   * - K = 8 (700609c)
     - 12.6%
     - 16.9%
     - -8.59%
   * - K = 8 at 80 nm, mirror at 1 um, Npsn at 64 uA (eb2f519)
     - 3.36%
     - 9.40%
     - -9.64%

The third reaches 4% on gm*R, where the transconductor's own device (2.0%) and Npsn (1.8%) are what is left. Its
gm*R at slow falls 2.9% below typical, against 0.6% now. Alpha also needs the pump's own mirror (Nbd, Nmm and
Nppd) resized, or a calibration of the proportional path. Both rows stay pending.

Calibrated alpha over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump at code 2 the logic holds UP and then DN on and counts ring cycles over 64 reference cycles in
each state. It takes the difference r = c_up - c_dn, ideally 2 alpha(2) N 64, and sets
icp = 0.18 x 2 x 2 x N x 64 / r, rounded and held to 1 to 31. A code past 31 fails the calibration.

The gm_mc bench takes the reading and alpha of each seed from the nominal devices' transients at N = 16 and
from the seed's own operating points. The nominal devices run the held reading (the oscillator level with UP
and DN held at code 2 on the pump's ports, 6 ns of settling and a 4 ns window in each state) and pump pulses
at the code that reading sets. A seed's reading is the nominal one times the ratio of the transconductor's
current swing between the two held currents (bias and prop with vring held, vp's current at minus and plus the
seed's code-2 current), counted in whole ring cycles. Its alpha at the code that reading sets is the nominal
pulse alpha times the ratio of small-signal gm times that code's current, summed from the seed's own five bit
currents. The worst seed then runs the same two transients at its own codes for 4.0 GHz, which checks that
arithmetic.

Figures from ``signoff sim`` of the gm_mc bench at tt on the files of commit e977054 (15.9 min of CPU):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (the project's own)
     - Value
   * - Sigma of calibrated alpha over 0.18 (``alpha_calibrated_mismatch``)
     - at most 4%
     - 32.4% (missed), mean 0.201
   * - Worst seed by the arithmetic (seed 17)
     - within 3% (plan)
     - code 28, alpha 0.334 (+85.5%)
   * - Worst seed from its own held reading and pulses
     -
     - 26.4 cycles (25.9 predicted), code 28, alpha 0.0887
   * - Seeds whose code would pass 31, seeds outside 3%
     -
     - 4, 17
   * - Nominal devices: held reading, code, pulse alpha
     -
     - 47.26 cycles, 16, 0.1779
   * - Held reading against pulses at the nominal code
     -
     - 3.8% high
   * - Sigma of the code-2 bit weight against code 31
     -
     - 4.55%
   * - Sigma of calibrated alpha with gm*R and the swing at nominal (pump alone, arithmetic on the same run)
     -
     - 5.2%

The reading follows the transconductor's large-signal swing, while a pump pulse at the running code follows
its small-signal gm, and for some seeds the two part. Seeds whose gm*R lies 50 to 71% low sit deep in weak
inversion and expand over the held 26 mV either side of vpref. Seeds whose prop clamp acts near the held
swing read too few cycles: seed 17, whose one-fin Nrf drew -21 mV, reads like a gm 45% low while its gm is 18%
high, and at the code 28 that the reading sets its pulses give 0.0887, since the clamp also limits the pulses
there. No pump code reaches 4% while the gm reference keeps its 36% and the clamp its threshold: 2, 4 and 8 times
finer codes with ideal bit weights give 33.0 to 33.1% on the same seeds.

Three pump resizes were tried. Each was run through the pfd_pump and tracking benches, and the last through
gm_mc. None is taken.

.. list-table::
   :header-rows: 1

   * - Pump mirrors and sources
     - pfd_pump (up and down mismatch, at most 5%)
     - Tracking at slow (within 8%)
     - gm_mc
   * - 240 nm, same fins (scratch run)
     - 9.72% at tt (missed)
     - not run
     - not run
   * - 120 nm, same fins (3129232)
     - 4.12%, 3.75%, 4.32% (tt, slow, fast)
     - -8.39% (missed)
     - not run
   * - 120 nm, twice the fins (18f427d)
     - 4.56%, 3.17%, 5.00% (tt, slow, fast)
     - -7.74%
     - 31.4%, bit weight 2.39%, pump alone 3.37% (commit 7311b2a)

The third halves the bit weights' spread, but its larger gate charge slows each source's start. The nominal
pulse alpha falls from 0.1779 to 0.1682, so the reading is then 9.9% high against pulses, and the pump's charge
zero at slow moves from 9.65 to 15.6 ps (pfd_pump at slow), which the static skew budget of 15 ps does not
hold.

Quadrature over mismatch
------------------------

The DRAM interface takes its quarter-cycle strobe from ck2, so the spacing of the phases 90 degrees apart sets
how far the strobe sits from the eye's centre before any trim. The ring_mc bench draws a threshold offset
(``delvtrand``) on every device of the ring and of each phase's own cml2cmos and tap buffer, 160 offsets a seed,
with a sigma of 20 mV for a minimum device (one fin, 20 nm) scaled by the square root of the area. Each phase gets
its own copy of the buffer subcircuits, because an offset on a shared subcircuit would move all eight alike and
cancel in the spacing. Bias, both DACs, prop and the clock loads carry nominal devices, as the osc bench runs
them. For each of 20 fixed seeds the bench runs the chain at band 18, fine 512 (4.02 GHz) and band 4, fine 512
(2.46 GHz) at a largest step of 2 ps, and reads the rising-edge spacing ck0 to ck2, ck2 to ck4, ck4 to ck6 and
ck6 to ck0 against a quarter period, averaged over the whole ck0 cycles of a window of a little over four cycles
(1.1 ns at 4.02 GHz after 1.2 ns of settling, 1.75 ns at 2.46 GHz after 2.2 ns).

Figures from ``signoff sim`` of the ring_mc bench at commit 426325d, tt, with its transients run one at a time
rather than two:

.. list-table::
   :header-rows: 1

   * - Figure
     - 4.02 GHz
     - 2.46 GHz
   * - Quadrature error with nominal devices
     - 0.21 ps
     - 0.22 ps
   * - Sample sigma of a quadrature spacing over the seeds, widest of the four
     - 0.60 ps
     - 1.03 ps
   * - Worst quadrature error over the seeds (``quadrature``, stretch, at most 4 ps)
     - 1.41 ps
     - 2.58 ps (seed 20)
   * - Worst deviation of the eight phases from equal spacing
     - 0.90 ps
     - 1.53 ps

The error grows at the low end of the range, because each stage's delay, and with it the time an offset moves,
is longer there. The nominal figure is what the ring's start leaves in the window. With 1.6 and 2.8 ns of
settling and 1.8 ns windows (commit 9b43fdf, the circuits before the summed DAC reference) the nominal figures
were 0.10 and 0.15 ps and the worst 2.65 ps at the same seed, so the shorter runs read the start's residue
about 0.1 ps higher and no seed lower. The 2 ps step agrees with 1 ps within 0.02 ps, while 4 ps scattered the
spacing by 0.4 ps from cycle to cycle. The bench took 817 s of CPU and 70,911 steps against 89,286 before, 12
to 27 s a transient on a machine at a load average near 20, and 819 s of wall time one transient at a time; the
bench runs two at once.

Bench cost
----------

Every bench prints its CPU time (``cpu_s``) and accepted steps (``steps``). The table gives them from the spec
stage of the clean-clone CI run of commit 3fc0f85, on 8 cores with up to eight simulations at once, and for the
flow, ring_mc and bias_rise benches, which came after it, from their ``signoff sim`` runs. A run is one corner,
or one point of a bench that runs several. The osc and model benches run six times, because the doubled-wire
rows rerun them. The planted faults rerun the logic bench once, the model bench at each corner, the osc bench
and the bias_rise bench at each corner, the prop bench and the band_ends bench at slow and fast twice. The same code has taken up to twice the CPU on another
machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a run
     - Accepted steps a run
     - CPU in CI
   * - loop
     - 3
     - 2,377 s tt and 4,068 s fast without held runs (sims at commits 426325d and bd286db, the transistor run at
       fast at 1 ps); 2,486 s slow with its held run in the CI
     - 256,942 tt, 321,927 fast
     - 149 min
   * - osc
     - 6
     - 362 to 1,299 s (1,299 s at fast)
     - 40,134 to 70,860
     - 96.2 min
   * - model
     - 6
     - 672 to 1,236 s (1,236 s at fast, whose grid runs at 2 ps)
     - 119,720 to 172,228
     - 82.1 min
   * - lock (tt)
     - 1
     - 2,705 s (49 cycles, presets included, no held run; sim at commit a861579)
     - 117,282
     - 45.1 min
   * - divider
     - 3
     - 649 to 769 s
     - about 198,940
     - 34.5 min
   * - flow (tt)
     - 1
     - 1,833 s (ORFS on two threads, 1,046 s of wall time; sim on the files of commit 843e9ca)
     - none
     - 30.6 min
   * - ring_mc (tt)
     - 1
     - 817 s (20 seeds at two points, about four cycles of settling and four read; sim at commit 426325d)
     - 70,911
     - 13.6 min
   * - band_ends
     - 11 (three corners and eight crossings)
     - 48 to 108 s
     - 6,091 to 12,165
     - 12.8 min
   * - tracking
     - 3
     - 142 to 309 s (slow and fast rerun typical as their reference)
     - 29,870 to 59,760
     - 12.2 min
   * - drift
     - 3
     - 196 to 251 s
     - 24,047 to 30,420
     - 10.8 min
   * - pfd_pump
     - 3
     - 109 to 259 s
     - 67,664 to 165,466
     - 8.0 min
   * - bbpd
     - 3
     - 93 to 100 s
     - about 128,600
     - 4.9 min
   * - logic
     - 1
     - 258 s (Icarus under cocotb, no time steps)
     - none
     - 4.3 min
   * - bias_start
     - 12 (R and C at 0.8 and 1.2 at each corner)
     - 16 to 18 s
     - 6,028 to 6,205
     - 3.5 min
   * - gm_mc (tt)
     - 1
     - 952 s (20 seeds and the nominal devices, the calibration's transients on the nominal devices and the worst
       seed; files of commit e977054)
     - 44,189
     - 15.9 min
   * - bias_rise
     - 6 (three corners and the planted fault at each)
     - 36 to 46 s (a transistor run of 700 ns and six closed-loop cases in Icarus; sims at commits 92cad63 and
       843e9ca)
     - about 7,200
     - 4.3 min
   * - prop
     - 6
     - 16 to 34 s
     - 1,612 to 2,811
     - 2.0 min
   * - vpref
     - 3
     - 19 to 39 s
     - 1,452 to 2,651
     - 1.3 min
   * - monitor_ref
     - 1
     - 0.1 s (Python, no time steps)
     - none
     - 0.0 min
   * - Sum
     -
     -
     -
     - about 526 min

The sum is over the plan's 480 minutes by about 46, 12.5 of them the gm_mc bench's calibration transients. The loop, lock and ring_mc rows of this release come from
``signoff sim`` runs on a machine at a load average near 20, where the same steps cost more CPU than in a CI on
an idle machine: the loop bench at fast took 321,927 steps against 366,027 with its held run, and ring_mc 70,911
against 89,286. The spec stage of commit 3fc0f85 printed 464 minutes, and
the flow (27 minutes) and ring_mc (14 minutes) benches came after it. The flow bench alone runs twice the plan's
8 minutes of wall time, because detailed routing of the logic takes 11 minutes (design failures, A flow bench over
its plan). In that CI the loop bench at fast took 63 minutes of CPU against its 75-minute time-out. Its two threads run side by side, so its
wall time was about 50 minutes, and it is the longest single job of the spec stage.

signoff starts its runs in the order of the rows, eight at a time, and the locked file lists the whole-loop rows
first, so the lock bench and the three loop runs start at once and the rest fill the other cores. Every bench but
lock and loop runs at niceness 5, so that the whole-loop runs keep their cores. signoff then runs the planted
faults side by side, each with one job, so a fault whose row spans three corners runs them one after another. The
model bench therefore runs its independent simulations at once: the pump, grid and detector runs together, the
ring's ISF runs beside the pulse runs once the Kp runs are done, and the closed-loop cases three at a time, each
ngspice run's CPU read from its own process.

The clean-clone CI of commit 3fc0f85 took 71 min 55 s on this machine, 3,231 s of it the spec stage and
1,073 s the planted faults (the pump fault 17 min 52 s, the ring fault 13 min), and its landing CI took
85 min 23 s. Moving the ISF runs and running the closed-loop cases at once left every model figure unchanged at
tt and fast at both wire loads (``signoff sim`` at commit 7151188), and took the closed-loop cases at fast from
about 2 minutes to 45 to 75 seconds under load.

The clean-clone CI of commit 95d4251 took 92 min 40 s on this machine, 4,398 s of it the spec stage and 1,148 s
the planted faults. Its spec stage printed 601 minutes of CPU, far over the plan's 480, with the loop bench at
fast at 3,407 s, the lock bench at 2,716 s, and the osc, model, divider and ring_mc runs about a fifth to a half above the
table's figures. The last job of the spec stage was gm_mc, which ended 7 minutes after the flow bench.
