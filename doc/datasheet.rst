RIDAL datasheet
===============

RIDAL is a hybrid PLL for the memory controller of a DRAM interface, on the ASAP7 FinFET kit at 0.7 V. It
multiplies a 250 MHz reference by N = 10 to 16 and gives eight phases at 2.5 to 4.0 GHz. Every figure here is
from schematic simulation in ngspice on the kit's predictive models, with estimated wire loads of 0.15 fF a net
and no layout. The run that made each figure is named beside it: a bench name means the signoff bench of that
name at the corner given.

Operation
---------

After reset the logic holds the band, fine and pump codes given at its preset inputs, or the mid codes without
them, and keeps the pump off. Once reset is released the pump is enabled, the PFD and pump correct each
reference cycle through the resistor and the transconductor, and the bang-bang detector steps the integral
accumulator, whose top ten bits drive the fine DAC.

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
   * - preset_en, preset_band[4:0], preset_fine[9:0], preset_icp[4:0]
     - in
     - presets loaded at reset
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
     - R from vp to vpref with Cp across it, and a PMOS transconductor from vp into the ring supply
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
     - constant-gm reference and the bias voltages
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
     - TSPC pulse-swallow program counter, N = 2P + S, P and S from a shadow register
     - clk, p[3:0], s[2:0], mc, fb, vdd, vss
   * - div8
     - self-correcting TSPC Johnson divide-by-8, behind the tap of ck4
     - clk, out, state[3:0], vdd, vss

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

Figures from the whole ``signoff run`` on a clean clone (commit b703ee3), except where a row says otherwise. The
osc bench steps every band at fine 0 and 1023 inside one transient of the ring, the eight cml2cmos buffers, both
DACs and the bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Lowest frequency, band 0 fine 0 (osc)
     - at most 2.5 GHz
     - 2.04 GHz
     - 2.24 GHz
     - 1.91 GHz
   * - Highest frequency, band 31 fine 1023 (osc)
     - at least 4.0 GHz
     - 4.58 GHz
     - 4.53 GHz
     - 4.65 GHz
   * - Least band overlap over 2.5 to 4.0 GHz (osc)
     - at least 10%
     - 54.0%
     - 56.4%
     - 53.8%
   * - The same, every wire load doubled (osc, wire = 2)
     - as above
     - 2.02, 4.53 GHz, 53.9%
     - 2.21, 4.47 GHz, 56.5%
     - 1.89, 4.60 GHz, 53.8%
   * - Feedback periods with a wrong N (divider)
     - 0
     - 0
     - 1
     - 0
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
     - 1.69%
     - 7.84%
     - 0.90%
   * - Largest step between pump codes from 8 up (pfd_pump)
     - at most 12%
     - 11.68%
     - 11.65%
     - 11.71%
   * - Tracking of Kp*Icp*R against the fine DAC gain (tracking)
     - within 8%
     - 0 (reference)
     - -36.2%
     - -70.3%
   * - Detector zero from zero skew (bbpd, ``signoff sim`` at each corner, commit 91f9845)
     - within 15 ps
     - -2.13 ps
     - -4.13 ps
     - -1.13 ps

Whole loop at typical
---------------------

LOCK_SECTION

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

Bench cost
----------

Every bench prints its CPU time (``cpu_s``) and accepted steps (``steps``). In the whole run on a clean clone,
with eight simulations at once, the osc bench took 1,423 to 1,507 s and 80,439 steps a corner, the divider 739 to
1,425 s and about 150,100 steps, pfd_pump 199 to 395 s, and tracking 271 to 402 s. The whole transistor loop costs about
31 ms of CPU a time step at a largest step of 2 ps, about 14 s a nanosecond of loop time: a first 8-cycle run of
the lock bench at tt took 576 s for 41 ns and 18,621 steps, and finding its presets with four oscillator runs and
two free runs of the whole loop took 1,089 s more. The first 64-cycle run of the lock bench took 5,875 s of CPU
time and 195,052 accepted steps in all, presets included; the run above took 6,199 s and 200,050 steps. The bbpd
bench took 175 to 179 s and about 128,600 steps a corner, monitor_ref 0.24 s (Python alone, no steps), and the
logic bench 0.18 s of Icarus (an event-driven run, no time steps).

