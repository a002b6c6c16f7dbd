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
   * - prescaler
     - TSPC divide-by-2 or 3
     - clk, mc, out, vdd, vss
   * - counter
     - TSPC pulse-swallow program counter, N = 2P + S, P and S from a shadow register
     - clk, p[3:0], s[2:0], mc, fb, vdd, vss
   * - div8
     - self-correcting TSPC Johnson divide-by-8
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

Oscillator
----------

Figures of the osc bench (ring, eight cml2cmos buffers, both DACs and bias, every band at fine 0 and 1023 stepped
in one transient).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - tt, wire loads doubled
   * - Lowest frequency, band 0 fine 0
     - 2.07 GHz
     - 2.24 GHz
     - 2.04 GHz
   * - Highest frequency, band 31 fine 1023
     - 4.65 GHz
     - 4.57 GHz
     - 4.60 GHz
   * - Least overlap of neighbouring bands over 2.5 to 4.0 GHz
     - 54%
     - 56%
     - 54%
   * - CPU time
     - 721 s
     - 740 s
     - 814 s

Phase detector and pump
-----------------------

Figures of the pfd_pump bench at tt: no dead zone (0.0 ps), up and down pulses of 40 ps at zero skew, a pump unit
of 2.66 uA, 43 uA at code 16, up and down currents within 1.7% of each other, and at most 11.7% between
neighbouring codes from code 8 up. The bench took 161 s of CPU time and 67,664 accepted steps.

Bench cost
----------

Every bench prints its CPU time (``cpu_s``) and accepted steps (``steps``). The whole transistor loop costs about
31 ms of CPU a time step at a largest step of 2 ps, about 14 s a nanosecond of loop time: a first 8-cycle run of
the lock bench at tt took 576 s for 41 ns and 18,621 steps, and finding its presets with four oscillator runs and
two free runs of the whole loop took 1,089 s more.

