Design failures
===============

Each failure met while building the blocks and closing the loop, with its cause and its fix.

Whole loop
----------

Code drivers on a floating ground
   The first closed-loop deck gave NaN at every node of the operating point. The 28 kit inverters that drive the
   codes had their ground on a net named ``vss``, which the top deck never tied to node 0. The bench now names the
   supplies of the code drivers itself.

No operating point for the whole loop
   With a floating ground fixed, the operating point of the whole loop still failed (gmin and source stepping both
   gave up), although each block alone converges. The bench now starts the transient from initial conditions: the
   bias voltages from an operating point of bias, pump and prop alone, the ring off its symmetric point, and
   vdd itself.

Decoupling capacitors started at the wrong voltage
   Started from initial conditions, the DAC bias ``vbp`` jumped to 1.06 V, above the supply. With ``uic`` every
   node without an initial value starts at 0 V, vdd among them, so the capacitor from ``vbp`` to vdd started with
   0.37 V across it instead of -0.33 V. Giving vdd its own initial value fixed it.

Time step collapse above 2 ps
   With a largest step of 3 ps or 5 ps the whole loop stopped with a time step too small after 2.6 to 7.2 ns, with
   and without the co-simulated logic, and with either integration method. A largest step of 2 ps runs through.
