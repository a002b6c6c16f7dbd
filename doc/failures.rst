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
   Later trials of the lock bench's deck at tt, each a short run in a scratch copy: 3, 4 and 6 ps with
   trapezoidal and with second-order Gear integration, with ngspice's transient tolerance for XSPICE
   (``xtrtol``) raised from 1 to 7, with a 1 GOhm shunt and with a 1 aF shunt capacitor on every node, and with the
   reference and reset placed from the start instead of by the stop-and-alter steering. Every one stopped between
   1.3 and 12.3 ns, and the preset search's own chain stopped at 6 ps; some of these ran with the logic left out
   (the next entry). Looser Newton tolerances (relative 2e-3, voltage 10 uV, current 100 pA) at 2 ps, tried on
   24 ns with the logic left out, saved at most 8% of the CPU and moved fb edges by up to 1 ps, so the bench
   keeps ngspice's defaults.

Co-simulated logic left out by a folder name with capitals
   Lock runs in scratch copies whose folder names held capitals ran without the logic: ngspice lower-cases the
   deck, the d_cosim image's path with it, so Icarus could not open the image, and ngspice went on after two
   warnings (mismatched input and output counts) with every code undriven. The bench failed only at its end, on
   a feedback period of 7.7 ns. A run now fails at either message.

Presets aimed at the bench's step
   With the preset search at the oscillator bench's 4 ps step, the whole loop at the chosen codes ran 0.084%
   (3.3 MHz) faster than the chain (freerun case bench). Trapezoidal integration slows a ring by about
   (2 pi f h)^2/12, which is 0.08% at 4 GHz and 4 ps and 0.02% at the loop's 2 ps. The search now reads its final
   code at 2 ps, and the loop then ran 0.031% below the chain.

Oscillator chain fast of the loop by a shunt on the filtered gate line
   The whole loop held in reset at the chain's preset codes ran 0.37% slow against the chain at tt (3.985 against
   4.000 GHz, lock bench of the clean-clone CI of commit 303cba3), and the benches aimed their fine code again from
   a held run of the whole loop. Every deck of the oscillator chain shunted each node with 1 GOhm, which pulled
   the DAC gate line, filtered behind 125 kOhm, 0.25 mV low in the chain's operating point, so the chain's core
   drew 0.25% more current than the loop's. The shunt is now 1 TOhm. The held loop then ran 0.144% slow at tt
   and 0.041% at slow (freerun case bench, commit 604c4db), which left the start of the next entry.

Gate line kicked by the loop's uic start
   Started with ``uic``, the whole loop honours its ``.ic`` values only on nets with an ideal capacitor. Every
   other net (vring, the codes, the bias block's switch gates) is solved afresh in the first step and returns to
   its operating point within about 50 ps, and that move couples into the DAC gate line, which Cf holds. Started
   from the chain's own operating point, the line came out 159 uV high at tt and 122 uV at slow, and the held loop
   ran 0.158% and 0.067% below the chain. From the bias deck's operating point, as the benches of commit 604c4db
   started, the loop ran 0.144%, 0.041% and 0.50% below the chain at tt, slow and fast, its line 157, 79 and 391
   uV above the chain's. At fast that start takes the bias diode's voltage, since the bias deck has no operating
   point there, and the line moved 244 uV from it. The 25 us filter keeps such a kick through any run (freerun
   case bench at every corner). The loop now starts from the chain's operating point at its codes, and a switch
   holds the gate line at that value for the first 2 ns and then leaves it through 1e15 ohm. The held loop then
   ran -0.011%, +0.004% and +0.008% from the chain at tt, slow and fast (freerun at commit bd286db).

No operating point of the chain at fast with 1 TOhm shunts
   With every node shunted by 1 TOhm the oscillator chain's operating point at fast (-40 C) failed in gmin and
   source stepping and in the transient operating point, with and without the direct Newton iteration, from a
   full set of node sets taken from the 1 GOhm solution as well. 10 GOhm passes. Its operating point put the gate
   line 184 uV above the one with 1 GOhm, so 10 GOhm pulls it by about 20 uV. The decks of the chain and of the
   pump pulses below 0 C now shunt with 10 GOhm from the start, and any run that finds no operating point with
   1 TOhm is retried once with 10 GOhm and says so in its log. The settling run's divider deck, which holds no
   filtered line, had no operating point at slow with 1 TOhm or 10 GOhm (loop bench at slow, commit 3ba8072), and
   keeps the divider bench's 1 GOhm, with which the same deck ran through.

Reference placed from the start-up glitch
   The first lock bench that placed its own reference released reset at 1 ns, with one reference pulse early on to
   clear the PFD. The fb glitch at the start had not set DN, so that pulse left UP set, and from the moment the
   pump came on it pulled vp from 0.283 to 0.221 V for about 4 ns. The first regular edge then met fb 3 ps early
   instead of 100 ps late. The bench now holds reset until the first real fb edge, clears the PFD right after that
   edge while the pump is still off, and releases reset only then.

Lock window holds the move to the detector's zero
   Released in geared acquisition with the whole logic co-simulated (CI run of commit 82c8187), the lock bench's
   last 32 of 42 cycles started at 6.50 ps on the tail of the decay from the 88 ps start, and the integral took
   the error down to -4.49 ps at cycle 23 on its way, so their peak-to-peak error was 10.99 ps against the 10 ps
   of lock_typical. The run now lasts 44 cycles, so that the 32 judged start at cycle 12 (3.40 ps), and gives
   7.89 ps (CI run of commit 24b6d8a). A larger largest step, looser tolerances and the KLU solver were tried
   first to pay for the two cycles (the time step entry above; KLU saved 1% over the 44 cycles).

Slow walk to the detector's zero
   The 44-cycle run on the soft vpref (commit 24b6d8a) had not reached the detector's zero at its end. The zero lay
   near -2.3 ps, the loop overshot to -0.96 ps at cycle 34, and at the tracking step it walked back, -1.51 ps at
   cycle 43, with all 16 of the last signs late (lock_signs 0). That was the first recorded attempt at the row.
   The proportional path then ran at an alpha near 0.29 (next entry), so the swing about the zero was wide. With
   the stiff vpref the second attempt, 49 cycles at commit d304a77 (the logic of commit c4784bc), decayed by
   0.824 a cycle against an alpha of 0.181 set from the block figures, and its last 16 cycles held 7 late and 9
   early signs about a mean of -2.61 ps, 6.01 ps peak-to-peak over the last 32 (lock bench at tt, 2,926 s of CPU).

Proportional gain above its aim
   The lock bench set the pump code for alpha = 0.18 from Kring and the transconductor's 974 uS at typical, which
   gave code 12, and in the 42-cycle run at tt (commit 599d779) the error fell to 0.70 to 0.72 of itself each
   cycle, so the loop's alpha was near 0.29. The cause was vpref, a 4-fin diode at 20 uA with 1 pF: an AC current
   into vp at tt saw 9.57 kOhm at 1 MHz, 4.58 kOhm of it in vpref, and the transconductor turns the absolute
   level of vp into current. The same soft vpref moved with the tracking bench's vp offset, so its gm of 974 uS
   read too high. vpref is now held by a local loop (vpref bench, 1.3% of vp's move at tt), gm reads 733 uS
   against it, and the code for alpha = 0.18 is 15 to 16 (tracking bench at tt, commit f179e4b).

Late start read as an early one
   The first whole-loop run with fb 3 ns late at N = 16 settled at +3.755 ns, which is -245 ps against the next
   reference edge. The fb glitch at the start of the transient had set DN in the PFD, so the PFD paired each fb edge
   with the next reference edge and saw fb 1 ns early, and the ring never rose above 4.023 GHz. The case bench now
   sends one reference edge before the late one to clear the PFD and releases reset after it. Its first check then
   asked for the first fb edge within 0.2 ns of 3 ns after its reference edge, and stopped the bench after a good
   run: the UP pulse had already moved that edge 246 ps earlier, to 2.723 ns. The check now asks that the first fb
   edge comes before the free run's and more than 1.5 ns after its reference edge.

Phase detector, pump and proportional path
------------------------------------------

Follower of vpref near triode
   The first stiff vpref used an 8-fin follower, which left its sense node at 0.526 V, so the 1/4 copy of the
   transconductor had 0.17 V across it and sat near triode. vpref fell 32 mV and the transconductor drew 105 uA.
   A 64-fin follower still left vpref 9 mV low at slow, where the pump mismatch rose to 8.49%, and 256 fins loaded
   the loop so that vpref's impedance rose to about 200 Ohm near 1 GHz. 128 fins and 7 fins on the current sink
   keep vpref within 3 mV of the old level and the transconductor at 80 uA (vpref and pfd_pump benches, commit
   f179e4b).

Impedance peak of the vpref loop
   With 1 pF on vpref the local loop's impedance peaked at 169 to 199 Ohm between 1.6 and 2.2 GHz at tt and fast,
   and near 300 Ohm with 0.5 pF. With 2 pF it stays under 120 Ohm up to 10 GHz at every corner.

No operating point for the vpref bench at fast
   At -40 C the AC bench's operating point failed, because devices that only load a gate left nodes with no DC
   path. A 1 GOhm shunt on every node, as the oscillator benches use, fixed it.

Kit NAND gate stalls the simulator
   The kit's NAND2xp5 alone ended in a time step too small at a 10 ps step limit. The phase-path blocks use gates
   of their own devices instead.

Floating nodes of the dynamic PFD
   The dynamic flip-flops of the PFD left nodes floating at DC, and the operating point was singular. Weak keepers
   hold them.

StrongARM stalled at rest
   With precharge devices on the outputs and on the internal nodes, all held at exactly vdd, the simulation
   stalled. The internal precharge was removed; those nodes reset through the cross-coupled pair.

Latch loading the sampler unevenly
   A NAND set-reset latch loaded the sense amplifier by its state, which gave hysteresis. Inverters buffer the
   sampler now, with a NOR latch behind them, and no hysteresis is left at 0.25 ps steps.

Detector zero 12 ps late
   The sense amplifier decided 12 ps after the true zero. Two more stages on the data path bring the zero to
   -2.1, -4.1 and -1.1 ps at tt, slow and fast.

Series current limit halved the transconductance
   A limiting device biased from vbg in series with the transconductor gave 186 uS where about 390 uS was
   expected. A clamp on vp with a 1/16 replica of the transconductor limits the current and leaves gm unchanged.

Operating point at -40 C
   The phase-path benches found no operating point at the fast corner. They start from the 25 C operating point
   as initial conditions, because the bias takes about 50 ns to start from zero.

Oscillator gain below the first guess
   The transconductor was sized for 8 MHz per uA of ring current. The ring gives about 3.4 MHz per uA near 4 GHz,
   so the transconductor grew from 11 to 16 fins for alpha of 0.18 at the mid pump code.

Tracking missed at slow and fast
   Kp*Icp*R tracked the fine DAC gain to -36.5% at slow and -68% at fast, against 8%. At slow the transconductor
   ran near triode with 0.22 V across it at 125 C, so gm*R fell by a third. Measured again on the oscillator level
   with prop (tracking bench at every corner, commit c0b2e7a), the row read -33.7% at slow and +19.1% at fast, and
   -33.15% and +18.17% against the stiff vpref. A 16-fin lvt transconductor at 80 uA tops out at 435 uS at slow,
   with gm/I of 5.5 /V, against the 611 uS that R times 1.2 needs, and degeneration costs headroom it does not have.
   Three attempts, each against a PMOS constant-gm reference with its resistor a copy of R: an rvt reference with
   K = 4 and a 32-fin transconductor gave -11.6% and +6.1% (operating points only), an sram-flavour reference with
   K = 2 and 48 fins -9.7% and +4.4%, and the same reference with a 20-fin unit and a 100-fin transconductor at its
   density -3.36% and +1.57% (tracking bench, commit 96f3f12). The last is kept. The transconductor now rests at
   28 uA, and the band DAC's base carries the difference.

Impedance peak of the vpref loop with a small sense device
   With the sense device of the vpref loop at 20 fins and 5 uA, the pole at its drain fell and vpref's impedance
   peaked at 322 Ohm near 1 GHz at tt, above R/20. At 80 fins and 21 uA, the same density, it peaks at 41 Ohm
   (vpref bench, commit 96f3f12).

Transconductor read before it settled at fast
   The tracking bench's prop-only decks at fast start from the 25 C operating point, and vpref slews on its 2 pF
   for about 10 ns, so the new reference read 860 uS instead of 958 uS after a 10 ns rest. The rest is now 20 ns.

Pump mismatch at slow
   The pump's up and down currents differed by 8.02% at code 1 at slow. Off lvt PMOS code switches under an on
   dn switch leaked 0.11 uA at 125 C, 3.6% of code 1, and the sink and source replicas matched at different vp
   (0.36 V and 0.27 V). rvt code switches, PMOS sources at half density and 2-fin PMOS code switches bring it to
   2.25% (pfd_pump bench at slow, commit e340cf2).

Pump charge offset at slow (open)
   Switching charge of the pump moves the PFD's zero by 9.1 ps at slow, which puts the skew between the PFD and the
   detector at -13.2 ps against 15 ps.

Feedback divider and div8
-------------------------

Charge sharing in a TSPC stage with logic in its input
   A series node charged in an earlier reload cycle shared onto the floating first-stage node when the load
   signal rose with the clock high, lifting it to 0.24 V and corrupting a reload (a count of 15 instead of P).
   The next-state logic moved into static gates ahead of plain nine-transistor TSPC flip-flops.

Self-correction aimed at the wrong cycle
   With inverting flip-flops the cycle through state 0000 is the invalid Johnson cycle, so the first correction
   gate gave output pulses three to five clocks apart. An exhaustive search against the right cycle gave
   ``d1 = x2*x3 + x0``, which brings all 16 start states into the Johnson cycle within five clocks.

Output dip of a TSPC flip-flop holding a one
   The output fell to 0.47 V at each clock edge while the precharged node was still falling. Three-fin evaluate
   devices and a 40 nm output pull-down leave a dip of about 0.1 V.

Mixed P, S capture at the reload
   A P, S change inside the counter's sampling window, about 95 ps before the fb edge at slow, can load a mixed
   code (17 while both codes were 13), because a TSPC stage takes a rising input a few ps later than a falling
   one. Matched reload gates closed it at tt but not at slow. A mixed code never stops the counter. P and S now
   launch on fb's falling edge through a toggle handshake, and the launched codes reach the counter at least
   573 ps before any reload, with no wrong period at tt, slow or fast (divider bench, commit 115b1fb).

Relock slip from a late divider switch
   The first launch from the fb domain put the new P and S on the counter two to three fb periods plus a logic
   cycle after the ratio was taken, while the ring moved to its new codes at once. Each period at the old N slipped
   the phase by about T/N, and walk steps took 1.003 to 1.115 us in the logic bench. The word now leaves on the
   edge at which the ratio is taken, the synchroniser runs on fb's rising edge and the launch on its falling edge,
   and every case passes again.

P = 1 held fb high
   A code of P = 1 left fb high for good. A NAND at the fb flip-flop's input now gives an edge every second
   reload, so no code stops the counter.

Oscillator, DACs and bias
-------------------------

Ring held in its static state
   With the cross-coupled latch at 0.25 or 0.375 of the main inverter, the ring stayed latched at tt and slow. At
   0.75 of the main inverter it started in all 27 start-up cases tried (three corners, three currents, from a
   slow ramp, the latched state and all-zero).

DAC switching kicked the bias
   The first DACs ran at 30 nA a fin, about 22,000 fins and 2 pF on vbp. Each code step kicked vbp with a 5 ns
   time constant, and ck0 drifted by 5% within one counting window. The band DAC now runs at about 1 uA a fin, the
   fine DAC has its own low-density mirror, and the vbp capacitor is 0.5 pF.

Time step collapse at fast
   The oscillator bench stopped with a time step too small at fast. The cause was an unloaded dummy inverter in
   cml2cmos that switched in about 2 ps; gate-only loads replaced it. The bench then ran at a largest step of
   2.5 ps, and 5 ps still failed.

Buffers slow to start
   With a 1 MOhm self-bias resistor, ck0 stayed stuck for over 3 ns after the ring started at fast. The resistor is
   200 kOhm.

Band step over 110 MHz at fast
   With 15-fin units the largest band step at fast was 111 MHz. A 14.5-fin unit and a 210-fin base brought it to
   108.7 MHz, and with the base at 130 fins beside prop it is 107.8 MHz.

Oscillator gain read low
   The first preset search read Kring at half its value near 4 GHz, because of start-up drift in its first window.
   It now averages the windows before and after the current step.

Free-running frequency drifted for over 100 ns
   In the first 64-cycle run of the whole loop at tt the time error grew from 69 ps toward a static 1.9 ns and was
   still moving 330 ps over the last 32 cycles, although the proportional path corrected in the right direction.
   The ring's free-running frequency kept falling long after the presets were measured, because only five bias
   nets had initial values and the DAC mirrors started from 0 V. The bench now takes every net of the bias, pump,
   prop and both DACs from an operating point at the preset codes. With that start the 64-cycle run at tt settled
   within about 15 cycles and gave 1.31 ps peak-to-peak over the last 32 (lock bench, commit 91f9845).

Presets 55.6 MHz off in the loop
   The same run settled at a static -245 ps, because its presets left the ring 55.6 MHz fast. The oscillator bench
   had no prop, whose transconductor sources about 80 uA into the ring supply at rest, so the loop ran 9.0 to 10.4%
   faster than the bench at the same codes, and a second aim by the ratio seen at the first codes missed because the
   ratio moves with the band. Every bench that gives the loop a code now runs the oscillator level of the loop
   itself, with the pump idle, and the lock bench aims its presets with it alone.

Band set 0.55 GHz high with prop in the chain
   With prop's quiescent current in the oscillator chain, the first sweep at tt ran from 2.60 to 4.93 GHz, so the
   lowest band missed the 2.5 GHz row. The band DAC's fixed base came down from 210 to 130 fins, which gives back
   the 80 uA that prop adds.

No operating point for the oscillator chain
   With pump, prop and the tap buffers in the chain, the operating point failed in gmin and source stepping, with a
   singular matrix at gate-only nodes. A 1 GOhm shunt on every node (0.7 nA at most) lets it through.

Dividers stall the oscillator bench above 2 ps
   The prescaler or div8 on the tap buffers stopped the transient with a time step too small within 1 ns at a 3,
   4 or 5 ps largest step, with either integration method; without them the chain runs at 4 ps. They sit two
   stages behind the phases, so the oscillator benches leave them out and run at 4 ps, a third of the cost at
   2.5 ps with them.

Chain stalls above 2 ps at fast (open)
   At fast and wire = 1 the chain alone stops within 1 ns at 3 and at 4 ps, with the trouble reported at the bias
   nodes, even with the ring started gently or not kicked at all. The bench then falls back to 2 ps, which costs
   836 s against about 550 s at the other corners. The cause is not found yet.

Two edges in a 1 ns window
   The first sweep with 1 ns windows found only two ck0 edges at the lowest band, where the bench asks for three.
   Sweep windows are 1.2 ns and take one whole period as enough, and the preset search keeps 1.8 ns windows for its
   final codes.

Phase spacing read through the time step
   At a 4 ps step the spacing figure read 0.04 to 0.32 ps on circuits that are symmetric by construction, which is
   the error of interpolating edges between samples over three cycles. The spacing is measured in a run of its own
   at a 2 ps step with 1.8 ns windows.

Logic and model
---------------

Relock over 1 us once the detector decided after fb
   With the plant showing the detector's sign its measured decision time after fb (27 ps at tt in the bbpd
   bench), the front end that took signs on fb's rising edge paired the previous cycle's sign, and relock at the
   low gains grew to 1.043 and 1.091 us (logic bench, commit 8235d22). The front end now takes the sign on fb's
   falling edge, at least half a prescaler cycle after the decision, which restores the old lag.

Pump code off after a walk
   One line through the home band's fine span and a span at an end band missed the pump code by two to three codes
   at the middle and upper ratios, because the fine span falls linearly over the low bands and is flat above
   about band 11 (logic bench, commit b33bb5f). Estimating the far band from the recorded band step
   first landed at band 18 instead of 24 at slow. Cold start now measures the span at the home band and at two of
   bands 2, 12 and 22, and a relock takes it from a piecewise line through the three, which holds the pump code
   within one code of a fresh calibration on every walk step. The three points stay sensitive to where the span
   curve flattens: an offline study of the span estimate with the flattening moved to bands 17 to 22 missed by
   two codes in some cases.

Gear started on the proportional pull-in
   After a relock the proportional path pulls the phase in with a time constant of about 30 ns at the low gains.
   A hold of 12 pairs ended on that tail, so the gear stepped on signs that showed the phase, wound a correct
   landing up by as much as 24 codes and took 130 to 300 ns to unwind it. A hold of 20 pairs was the best of 4 to
   28 tried, and holding until the signs crossed was worse, because an accurate landing approaches the zero from
   one side and never crosses.

Gear waiting for a reversal at the zero
   At the two smallest gear steps the phase sits at the detector's zero and most pairs are level, so a reversal
   of two summed pairs waited up to 270 ns with the code already right. A level pair now counts as the reversal
   there. It can end the gear a few codes short, and the walk 15 to 16 at the high gains then needs a second
   64-sign judgement (1.107 us, logic bench at commit 8cdeccd).

Clock testbench let an extra sign through
   The clock testbench sampled its fb gate on fb's falling edge, where signs are now taken, so one more sign got
   through after it stopped fb. The gate now closes a quarter period before fb rises.

Pulse alpha twice the static one
   On the soft vpref, pump pulses through the oscillator level moved the ring 1.8 to 2.0 times as far as
   Kp*Icp*R/f_out at every corner, with a carry past the next reference edge of 0.13 to 0.29 instead of 0.003 to
   0.07 (model bench on the soft vpref, commits ac3d917 to 206fed3). At the old gain-calibration constant the
   jitter-transfer bandwidth would have been 11 to 26 MHz. The stiff vpref and a constant derived from the pulse
   runs repair it.

Two oscillators in one deck
   Running the pulsed and the quiet oscillator side by side in one deck cost three times the CPU a time step of
   one. The pulse runs are two runs of the same deck at the same largest step, one with up pulses and one with dn
   pulses in the same slots, so the drift common to both cancels.

Python-control's bandwidth on a peaking loop
   ``control.bandwidth`` fails on a discrete loop whose gain rises above 0 dB. The bandwidth and peaking are read
   from control's H(z) on the unit circle instead.

Pulse tail fitted from the first period
   With the tail of each pulse fitted from 3 ns, the ramp of the first reference period biased it. Each slot's
   fitted tail is now also taken off the next slot's base, and the fit starts at 4 ns, which recovers planted
   responses within 1%.

Pump code from the wrong proportional gain
   Gain calibration sets icp = ICP_NUM * N / dc, and ICP_NUM was first 54, from Kp taken as Kring times the
   transconductor's gm (4.47 GHz/V at tt). The model bench measures Kp with vp steps of 20 mV around its
   quiescent point on the oscillator level: 4.91 GHz/V at N = 10 and 3.34 GHz/V at N = 16 at tt (CI run of commit
   82c8187), about 23,500 fine codes a volt against the fine gain. With 54, alpha sat near 0.13 and the model bench's first runs (on work not
   committed) gave jitter-transfer bandwidths down to 4.10 MHz at slow. ICP_NUM is 74, for alpha near 0.18 at
   tt. A copy of 54 left in the logic bench is gone: the benches read ICP_NUM from the RTL.

Peaking at slow and N = 10
   With icp holding alpha, beta grows as the fine span dc over N, and at slow and N = 10 the model put the
   peaking at 1.91 dB with the tracking step at shift 4. Gain calibration now chooses shift 3 when dc exceeds 7 N,
   and the model bench at slow gives 1.01 dB (CI run of commit 82c8187).

Relock over 1 us
   The first closed-loop relocks took up to 1.31 us at slow (model bench, on work not committed). The gear stepped on signs that told the phase while
   the proportional path was still pulling in the hand-over error of up to 1.9 ns, and the lag of 9 to 13 cycles
   before a reversal showed overshot each step. A hold of pairs at each gear start, a take-back of the lag at a
   reversal and a dwell after small halvings brought most relocks under 1 us, but the relock 16 to 15 of the model
   bench at slow with doubled wires still took 1.14 us. Trials then relocked 15 to 16, 16 to 15, 10 to 11 and 11 to
   10 with each change in a copy of the logic, against the model bench's gains at slow with wire = 1 and 2 and the
   logic bench's three sets (with Kp per fine gain then at 32,700 codes a volt). The worst relocks were:
   take-back bounded by the pairs stepped, 1.14 us; a hold of 6 pairs, 1.035 us; a relock gear one shift lower,
   1.13 us; a take-back of 2 pairs, 1.11 us; the bounded take-back with the step quartered at reversals four
   shifts above tracking and up, 0.977 us; that with a hold of 8 pairs, 1.11 us; a relock gear one shift higher,
   1.05 us. Against the model bench's gains at tt and fast with wire = 1 and 2 as well, the quartering gave
   1.038 us (tt, 16 to 15), a dwell of 1 pair 1.12 us, and a hold of 12 pairs 0.987 us. The logic keeps the
   bounded take-back, the quartering and a hold of 12 pairs. A relock's time spreads by about 0.15 us with the pattern of detector signs, and 0.18 to 0.23 us of it passes before acquisition (ratio
   qualification, the band walk and the 32-cycle count with its dropped settling intervals) against the plan's
   0.15 us, so the row has little margin. In the CI run of commit 82c8187 the relocks of the model bench took
   at most 0.891, 0.939 and 0.843 us at tt, slow and fast, but 1.036 us at slow with every wire load doubled
   (16 to 15). The trials had given 0.837 us for the same gains and logic, because they ran the relocks one after
   another in one simulation; run alone, as the bench runs it, the same case takes 1.036 us. The cause of the
   difference was not traced. The trials' figures are therefore samples of the spread, not the bench's figures.
   No row judges relock with doubled wires.

A band search from a running loop
   After a ratio change of more than one step, ratio 16 to 12 ended at band 16 with ``cal_fail`` and the pump off
   at tt, slow and fast, for both seeds (bias_rise bench, commit 92cad63). The search raised bias_fast at once from
   tracking, where the bias slices' gates had faded through Rfade and Rtr had recharged the settling timer, so the
   wide bypass opened and the sixty slices rejoined the diode node with their gates low. The DAC current fell by
   5,465 to 8,415 fine codes 30 ns after the rise and recovered within about 200 ns, inside the search's first
   16-cycle count at band 16, which read the ring slow and kept bit 4. A loss of lock took the same path. The
   logic bench's plant set the ring from the codes alone, so its search cases had locked, and bias_start covered
   only the cold start and the fall of bias_fast. The bias_rise bench now replays a transistor run of the rise in
   the plant, and the sequencer waits the bias wait with bias_fast high before every band search, not only after
   reset (0 of 6 cases without lock at every corner, commit 843e9ca). The wait does not cover a preset start from a
   running loop with a reset shorter than the bias wait, and the datasheet says so.

No operating point for the tracking state at tight tolerances
   The bias_rise bench's first transient, at bias_start's reltol of 1e-6, found no operating point of bias,
   pump, prop and both DACs with bias_fast low (gmin and source stepping failed at tt), and reltol 1e-5 failed
   too. At fast (-40 C) the operating point at fine 0 and 1023 failed even at the default tolerances. The
   bench now runs at reltol 1e-4, about one fine code of the DAC current, with the corner's node shunt
   (10 Gohm below 0 C).

Loop bench
----------

Behavioural ring without capacitance on its supply
   The settling run's time step collapsed to 0.3 ps, because the ring's fitted current load alone left vring with
   femtofarads against 7 mS. The capacitance is now read from the step response after each current kick of the ring
   fit (107 to 132 fF) and placed on vring.

A larger step does not follow from removing the ring
   The settling deck, with the ring and dividers behavioural, stopped with a time step too small at largest steps
   of 3, 4, 5 and 10 ps within 14 ns at tt, at fb or div8 edges, with the PFD, the detector or the bridges removed,
   with PULSE sources for the edges, and with KLU, gear or other options. It runs at 2 ps, and at 1 ps where 2 ps
   stalls (fast, after 151 ns). The limit lies in the transistor blocks and their edges, not in the ring alone.

First behavioural fb edge a period early
   The settling run's phase offset put the first real fb edge at 2 ns instead of 6 ns, so the loop was released
   before the bias had settled and started 150 to 240 ps off instead of 100 ps. fb is now held low until 9 ns.

No operating point of the bias at fast
   The operating point of bias, pump, prop and both DACs fails at fast (-40 C) at the constant-gm core, with gmin
   and source stepping, noopiter and a nodeset from 25 C. The loop bench solves it at 25 C and lets it settle for
   40 ns at the corner (vbp, vpref and vp move by less than 0.02 mV between 20 and 40 ns), with their own .ic for
   the held nets. The settling run alone retries with a 1 Gohm shunt on every node.

Divider fit loaded with the PFD and detector
   The first divider fit of the settling run loaded fb with the PFD and the detector and had no operating point;
   started with uic instead, the counter stalled at fast. The fit now uses the divider bench's load of three kit
   inverters and starts from its operating point.

Settling run sized from typical constants
   Alpha from the typical gm, pump and R gives 0.188 at slow where the loop decayed at 0.90 a cycle. The settling
   run now measures alpha at its corner with a 100 ps UP pulse and sizes its length from it.

Whole loop stalls at fast at 2 ps
   The transistor run at fast stopped with a time step too small 3.5 ns into the ring's start at 2 ps, and earlier
   with a 1 Gohm shunt or gear. It fell back to 1 ps, at about 15 s of CPU a nanosecond against 9 at 2 ps. In one
   clean-clone CI run of commit 7f6343a the aborted 2 ps run did not exit: ngspice went on to the steer's next
   command, the co-simulated logic could not be started again, and ngspice waited on it with no CPU until the run
   was stopped. A corner below 0 C now starts the transistor run at 1 ps, with no 2 ps attempt.

Run-in fb period
   The fb period read in the run-in, one period after the divider's first real edge, differed from the settled
   loop's by about 0.8 MHz at tt and 5 MHz at slow, so the transistor run places its reference from the predicted
   period instead. The divider's first real edge comes at 13.4 ns at fast against 8.3 ns at tt and slow, so the
   run-in is 18 ns.

Random jitter
-------------

Bias noise sets the jitter (open)
   The noise estimate puts random jitter at 29.9 ps at fast, 29.1 ps at tt and 27.9 ps at slow, against 5 ps
   (model bench, commit b4527bf). The constant-gm core is mirrored about 50 times into the ring current through the
   band and fine DACs with no filter below the loop bandwidth, and its largest devices each give about 150 pA/rtHz
   into vring at 10 MHz at tt, against 9 pA/rtHz from the DACs' own devices. The ring alone gives 2.1 to 4.4 ps.
   Arithmetic on the tt spectra, with nothing simulated, gives 5.3 ps in all with an RC filter on vbp whose pole
   sits at 100 kHz, and 4.5 ps at 30 kHz. Such a filter settles in microseconds, so it needs a bypass during the
   bias settling of cold start. Not built yet.

Charge kicks too large
   Kicks of 1 fC over 2 ps peak at 1 mA, above the stage's 0.55 mA, and a doubled kick moved the phase 1.65 times
   a single one. Kicks of 0.5 fC over 4 ps give 1.75 to 2.04, fitted over all the doubled kicks.

Doubled kicks away from their twins
   With the doubled kicks after all the single ones, a 0.2% frequency error moved their phase 0.6 rad from their
   twins, and one twin on the steep flank of the ISF read 2.93 times. Each doubled kick now follows its twin by whole
   cycles, and the linearity is a least-squares fit over all twins.

The gm reference's mismatch in its NMOS mirror
   The plan's arithmetic counted only the PMOS pair of the gm reference, at about 14% of gm*R a sigma. The first
   fixed-seed run of bias, prop and pump (gm_mc bench, 20 seeds at tt, commit 08cb8ff) gives 36.0%, because the
   reference's NMOS mirror Nqd and Nqm is 4 fins at 40 nm (7.1 mV a sigma) and Nqd also sets the gate of Nnpr,
   which feeds vpref and the transconductor. One sigma on each moves gm by 30.7% and 17.5%. Not fixed yet: the
   mirror and the core pair need about 80 times their area for 4%, or the proportional path a calibration of its
   own.

A gm reference sized for mismatch that no longer tracks
   A gm reference with K = 8, its core at 80 nm with four times the area, a 1 um NMOS mirror and Npsn at 64 uA
   read sigma(gm*R) of 3.36% (gm_mc bench at tt, commit eb2f519), within the project's 4%. Its gm*R at slow fell
   2.9% below typical against 0.6% before, and the tracking bench at slow read -9.64% against 8%. A copy with
   the core back at 40 nm (a scratch run, not committed) fell by the same 2.95%, so the larger K and the
   mirror's new bias move it, not the length. The reference is kept as it was, and the attempt is recorded
   with the two before it.

A calibration bench over its time-out
   The first gm_mc bench with gain calibration (commit a57c6fb) stopped at its 15-minute time-out after 834 s of
   CPU. Beside the 21 operating points it ran osc.find_code's three runs on the nominal devices and on the worst
   seed, and the third, which reads Kring at the loop's 2 ps step, is not needed for a held reading or pulses.
   The bench now stops its code search after the band sweep and the chosen band's two ends, and its time-out is
   30 minutes.

A held reading scaled by the small-signal gm
   Scaled from the nominal devices by gm times the code-2 current, seed 14 (gm*R 71% low) read 14.85 ring cycles,
   where its own held transient read 16.97 (gm_mc bench, commit a57c6fb). Its transconductor sits deeper in weak
   inversion, so it expands more over the held 26 mV either side of vpref, and a small-signal gm misses that.
   The bench now scales the reading by each seed's transconductor current between the two held currents.

Operating points at the held currents
   Operating points of the whole oscillator level with vp's current at the code-2 current found none for seeds 2,
   17 and 18, with and without the direct Newton iteration. DC sweeps out from zero, tried next, stopped one point
   short of their end for some seeds and read the swing at half the current, 82% a sigma. The held currents are
   now operating points of bias and prop alone with vring held, which converge for every seed and put vp at
   0.3395 and 0.3912 V on the nominal devices, as the held transient does (0.3397 and 0.3911 V).

A pump at 240 nm
   With every mirror and current source of the pump at 240 nm and the same fins (a scratch run, not committed),
   the pfd_pump bench at tt read 9.72% between up and down against 5%, and code 31 gave 70.8 and
   64.2 uA against 31 units of 2.48. The larger gate charge of the sources kicks ibias and pbias when the switches
   at their sources close, and the code bench's windows read the current while the mirrors recover. Not kept.

A pump at 120 nm that no longer tracks
   With the same fins at 120 nm (commit 3129232) the pump met its rows at every corner (4.12%, 3.75% and 4.32% up
   and down mismatch), but its sinks run at a higher gate voltage, the unit at slow fell to 0.85 of typical, and
   the tracking bench at slow read -8.39% against 8%. Twice the fins at 120 nm (commit 18f427d) keep the gate
   voltages of the 60 nm design and read -7.74%.

A prop clamp that calibration reads as a low gain (open)
   At seed 17 of the gm_mc bench the held reading at code 2 gave 26.4 ring cycles, which sets code 28, while the
   seed's small-signal gm is 18% above nominal. Its pulses at code 28 then gave alpha 0.0887 against 0.334 from
   its gm (files of commit e977054). The seed's one-fin Nrf in the prop clamp drew -21 mV, which brings the
   clamp's threshold near the held swing, so the clamp limits both the held UP state and the pulses. Not fixed:
   the clamp's threshold device needs the area, or a threshold farther above the held swing, to keep it out of
   calibration at every seed.

Tracking at fast from the 25 C operating point
   The tracking bench at fast read +76.9% against 8% with this pump (files of commit e977054) and +77.2% with the
   120 nm one. Its ring, gm and held decks found no operating point at fast with 1 TOhm shunts and started from
   the one at 25 C, and the fine gain read 168 kHz a code against 195 at tt. With the retry at 10 GOhm the same
   bench read +5.93% at fast (``signoff sim`` at commit 4887160).

Block benches at fast past their time-out
   With the retry at 10 GOhm, the vpref bench at fast tried each of its three decks at 1 TOhm, then without the
   direct Newton iteration, then at 10 GOhm, about two minutes a try under load, and did not finish within its
   10 minutes (``signoff sim`` at commit 1b1fdc8). Every bench deck below 0 C now takes 10 GOhm from the start,
   as the chain's decks already did.

Model bench at fast with 10 GOhm shunts
   In the clean-clone CI of commit 943b512 the model bench at fast stopped in its pump deck, which had no
   operating point with 10 GOhm, and with that deck at 1 GOhm the pulse run at N = 16 then stalled at 0.5 ns
   (``signoff sim`` of the model bench at fast). The pump deck, which reads ibias ahead of the gate line's
   filter, and the pulse runs below 0 C keep 1 GOhm, as every earlier release had them. That change was not run
   through a whole CI.

Doubled kicks off their twins' phase at the wider band set
   The kicks were timed at the model's expected frequency, which at tt, N = 16 (band 18) was 0.5% above the
   ring's, so a doubled kick two cycles after its twin landed 0.009 of a cycle later in the cycle, on the ISF's
   steepest flank. Of three twins only that one was large enough to count, and it read 1.63 times its twin in
   the clean-clone CI of commit fc02aa1 and 1.59 under the planted pump fault, which stopped the model bench at tt
   and left the fault's row with an error there instead of a miss. A lone kick also showed its lead growing by
   about 2% over the first cycle after it, which a reading from half a cycle after the kick took in. The kicks
   now land on the unkicked run's own rising crossings of the node, six of them are doubled, and each shift is
   read from one cycle after its kick with gaps of 1.75 cycles. In runs of the ISF alone at that code, the fit
   went from 1.85 (three doubled, kicks on the crossings) to 2.03.

Self-biased inverter off its threshold
   A 1 Tohm feedback resistor left the self-biased reference stage at 37 mV, because gate leakage pulled it off.
   100 Mohm with 1 nF on the gates holds the threshold.

Spectrum in the wrong plot
   ngspice numbers its plots across all analyses, so an .op run before .noise moved the spectrum out of plot
   noise1. The noise analyses now run first.


Planted faults and CI
---------------------

Ring fault with no figure
   In the clean-clone CI run of commit ae979dd the planted ring fault was not caught: the osc bench stopped with an
   error at its first window, and a row with no value is an error, not the fail that the fault must cause. The
   uncrossed ring had not latched, as the patch's header then said: ck0 ran at about 1.1 GHz at tt at every code
   (a 910 ps period), in a slower mode through the latch pairs, too slow for the sweep's 1.2 ns windows. The osc
   bench now reads a point with too few edges in its window as unmeasured (0 Hz where ck0 stops), reads the two
   ends of the band set again over 10 ns windows, prints the range from them, and leaves out the figures that need
   a working band set. On the patch, fmax reads 1.09, 0.78 and 1.68 GHz at tt, slow and fast; on the design the
   figures at tt are unchanged.

CI at 74.5 minutes
   The same CI run took 74 min 34 s. Its critical path was the loop bench at fast (2,994 s, the settling run and
   then the transistor run), followed by the planted pump fault's model bench, which started at tt and slow
   together and at fast when slow had ended (1,449 s in all). The settling run now runs in its own folder, beside
   the transistor run, with which it shares no file.

A planted fault past its time-out
   The landing CI of the previous release ended in SIGNOFF FAIL after 119 min 46 s, because the planted pump fault
   had not finished after its 60-minute time-out. signoff runs each planted fault with one job, so the fault's
   model bench ran its corners one after another, and each run ran its block simulations one after another, about
   17 minutes at fast alone. The model bench now runs its independent simulations at once (the pump, the band grid
   and the detector, then both Kp runs, then the four pulse runs, and the ring's noise runs beside the closed runs
   of the logic), and every bench but lock and loop runs at niceness 5, so that the whole-loop runs keep their
   cores. The model bench at tt gave the same figures as before, rj_ps 5.81 and jtf_bw_low_mhz 8.13 among them,
   in 440 s of wall time for both wire loads at once (``signoff sim``, with the niceness then set in the bench). In
   a run of the planted faults alone on this machine (commit 31c27a5), the pump fault took 20 minutes for its
   three corners, its row read 4.03, 4.25 and 4.34 MHz at slow, tt and fast as before, and every fault was caught.


Doubled wire loads
------------------

Relock at slow with doubled wires
   With every wire load doubled at slow the walk step from 11 to 12 relocked in 1.098 us, over the 1 us limit,
   so the model bench counts it as its 4 us time-out. Its hand-over error was -1.95 ns and its tracking needed two
   64-sign lock judgements. No row judges relock at wire = 2, so the miss gates nothing, and it is kept in the
   datasheet's doubled-load table. Open: the geared step or the relock's fine code must leave a smaller error.

A wire load in pF hidden by the limits at wire = 1
   0.15 pF on vp where 0.15 fF belongs still leaves the proportional pole at 63.7 MHz at slow with the wire loads
   as drawn, above the 60 MHz that the pole row asks for. Only the doubled load takes it to 46.6 MHz. The pole is
   therefore judged at wire = 2 as well, and the planted fault is aimed at that row.


A quiet, temperature-flat reference
-----------------------------------

DAC reference following T/R
   Every ring current came from the NMOS constant-gm core, whose current goes as T/R. The three corners pair each
   temperature against its passives and hid it: the DAC current per fin read 1.00, 1.08 and 1.02 of typical. At
   the crossings of temperature and passives it read 0.61 to 1.86, so the band set spanned 1.27 to 3.28 GHz at
   ff, -40 C, R +20% and 3.13 to 6.13 GHz at ff, 125 C, R -20%, and the ring drifted 7.5 to 10.4 MHz/K at the
   codes nearest 4.0 GHz (band_ends and drift benches, commit 84a686d). The DAC reference is now the sum of a
   PTAT share and a Vgs/R share over a copy of R, so only the 1/R spread is left, and the band set is wider.

A gm reference sized for mismatch lost tracking at slow
   A gm reference of K = 8 with Rq at half of R and larger devices brings the threshold-mismatch arithmetic for
   gm times R to about 3.6%, but the tracking bench gave -9.93% at slow against 8% (``signoff sim`` of the
   tracking bench at slow on that draft of the bias block, never committed). The K = 2 reference is back (-7.52%
   at slow and +5.84% at fast in the same bench, commit 1ffbce2), and its mismatch of about 14% stays open.

Relocks marginal against 1 us
   The longer bias wait changed nothing in the relock itself, but it drew the detector noise anew before each
   relock of the logic bench, and four ratio walks then took 1.05 to 1.21 us. The acquisition gear can stop two
   to four fine codes short of the target, so the first 64-sign judgement fails and a second one is needed. Over
   seeds 1 to 4 of the relock and walk cases, 6 of 172 relocks took 1.03 to 1.27 us, all in the low gain set.
   The four walks are listed misses of the logic bench. Open: the gear must end nearer its target.

Opening the bypass steps the DAC current
   The cold-start bench of bias, filter and both DACs reads a move of 5.0 to 11.1 fine codes in the DAC current
   from just before the bypass opens to 100 ns after, against one code (bias_start bench at tt, rscale and
   cscale 0.8 and 1.2). The gate line itself moves by under 4 uV. The twenty slices draw 0.7 to 1.2 mA and stop
   when the bypass opens, which steps vdd by about a millivolt through the bench's 1 Ohm supply, and the DACs'
   output conductance turns that into codes: a later version of the bench with a 1 mOhm supply read 0.09 to
   0.72 codes at tt (scratch run, not in this release). Open: the slices' current must fade out or move to a
   dummy as the bypass opens, and the bench's supply impedance needs a reason beside it.

Slice switch leaking into the diode node
   The slices' drain switch was a transmission gate whose PMOS sat at Vgs = 0 with the filter in. At 125 C it
   leaked about 1.3 uA into the diode node (about 33 nA a fin of pmos_slvt) and moved the DAC current by 5%
   between the two states. The switch is now an NMOS alone, held 0.4 V beyond its threshold, with the slices on a
   diode of their own.

Start-up sense too small
   With the PTAT core's diode at 16 fins, the 4-fin start-up sense carried less than the 3.5 uA of its pull-up,
   so the start-up devices stayed on and injected current into both shares. The sense devices are now twice the
   core's fins.

A temperature coefficient of +0.12%/K left the oscillator drifting
   At fixed codes a sum rising +0.114%/K still drifted +2.1 MHz/K on the cold side, because the frequency rises
   faster than the ring current and the transconductor's current follows T/R. The drift is smallest near
   +0.04%/K, where the shares are now weighted (scratch runs of the oscillator level at band 23, fine 419).

Fine LSB over 0.3 MHz at slow
   The first wide band set (unit 40 fins, fine span 2.12 units) put the LSB at 0.305 MHz in the band that slow
   uses for 2.5 GHz, because Kring at 2.5 GHz is about 1.4 times that at 4 GHz. The fine span is now 2.05 band
   units, which gives 0.296 MHz.

Lowest band too fast at the high-current crossing
   With the band base at 262 fins the lowest band gave 2.506 GHz at ff, 125 C with 1.40 times the DAC current,
   most of the rise from the hot reference and the transconductor's rest current. The base is now 250 fins.

Presets with the former transconductor's gm
   The lock and loop benches choose their preset pump code from typed-in typical figures of the pump unit and
   the transconductor's gm. With the transconductor at twice its fins they still read 742 uS, so the loop bench
   at tt preset pump code 30, measured alpha 0.43 from its UP pulse, and slipped a cycle after the 50 ps step
   (clean-clone CI of commit 1ffbce2). The figures are now those of this release at typical, 2.522 uA and
   1480 uS.

Jitter-transfer peaking with the wider band set
   The wider band set raised the fine LSB by 4/3 against the pump unit. One rule, half the tracking step above a
   fine span of 7 N, left dc/N times the step varying fourfold over the corners, and a numerator of 99 put alpha
   at 0.15 to 0.17. At N = 10 zeta fell to 0.85 at half the estimated sigma and the peaking rose to 2.14 dB at tt
   and 2.21 dB at slow (model bench, clean-clone CI of commit 1ffbce2). The tracking shift now drops by one above
   a span of 5 N and by two above 10 N, and ICP_NUM is 108, which puts alpha at 0.18 at tt. The rule keeps zeta
   at or above 1.13 down to a sigma of 1.4 ps.

Relock past 1 us after the gear
   The gear ends on a level or reversed pair, which the detector's noise gives with 1 to 3 codes of frequency
   still left, about 1 ps of static phase a code. At the tracking step the first 64-sign judgement then failed,
   and a second one took the relock to 1.0 to 1.3 us (model bench at fast, 15 to 16, and four ratio walks of the
   logic bench). After its last turn the integral now steps 16 pairs at two shifts and 16 pairs at one shift
   above the gear's base before it drops to tracking. A longer lean window only lengthened the gears and was
   dropped.

The gm reference's noise through vpref
   With the DAC gate line filtered, the bias term of the random-jitter estimate is the transconductor's gm
   reference: its core (Nqd, Rq, Nq1, Nqm, Nq2, 97% of the bias term) sets vpref through Nnpr and Npsn, and vpref
   is the transconductor's gate reference, with no filter. It gives 5.3 of 6.3 ps at tt, N = 10. A low-pass of
   8 kHz (1 MOhm, 20 pF) on Nnpr's gate took the estimate to 3.52 ps at slow and 3.68 ps at tt with doubled
   wire loads, but raised the peaking to 3.0 to 3.2 dB through the smaller sigma (``signoff sim`` of the model
   bench on that change, not in this release). That filter also had no bypass, so from a cold start vpref
   settled with a time constant of 20 us. A second draft (5 MOhm, 5.2 pF, a one-fin bypass on bias_fast, the
   core at four units) settled within 0.0012% by 1.5 us and gave 3.75 ps at tt and 3.62 ps at slow, but the
   benches' 1 GOhm node shunts draw 0.3 nA through its resistor and read the transconductor 5 to 6% low, and a
   run settled from the 25 C point leaves the filter there, 15% low at fast. It is not in this release.

The quiet reference in the loop
-------------------------------

The whole loop below the oscillator chain
   With the ring at twice its current the whole loop, held in reset at the chain's preset codes, ran 0.12% below
   the chain's prediction at slow and 0.29% below it at tt, against 0.04% before. The proportional path held that
   as a static skew: the lock bench at tt ended 28.3 ps late with every sign the same and 35.2 ps peak-to-peak,
   and the loop bench at slow could not cut a coherent spur record (``signoff sim`` at commit 26660b1). The cause
   in the circuit is not found. The lock and loop benches now read the held loop's own frequency at the presets
   over 16 ns and aim the fine code again from it.

The bypass closed while reset was held
   The lock and loop decks hold reset for about 12 ns before the reference starts, and the logic raises bias_fast
   in reset. The bypass and the slices then disturbed the gate line, whose filter kept the disturbance for the
   whole run: the loop bench at slow ran the ring 0.8% slow and never locked (mean error 1.23 ns, clean-clone CI
   of commit b3babbf). Those runs start in tracking from the filtered bias point, so the bias block's bias_fast
   is held low in them and the logic's own bias_fast is read on its own net.

Slices stopped on a timer inside the wait
   Stopping the slices inside the bias wait stepped vdd by 2.3 mV through the bench's 1 Ohm supply, and the
   references' supply sensitivity moved the line's target by about 140 uV. The diode alone could not follow
   within the wait, so the line read 0.13 to 0.19% from its settled value. The slices now run until bias_fast
   falls and then fade over about 200 us.

Too few slices at slow
   With twenty slices the line was still 0.60% from its settled value at the end of the 384 ns wait at slow with
   R and C +20% (bias_start bench, commit 0d3b5f5). Forty slices left 0.063%, and sixty leave 0.003%.

A wide bypass gate's charge on the line
   The wide transmission gate that settles Cf from a cold start moved the line by 5 to 27 fine codes when it
   opened (bias_start bench at tt and slow, commit 0d3b5f5). It now opens on a local timer 117 to 296 ns into the
   wait, and a narrow gate with its PMOS at 3/4 of its NMOS holds the line until bias_fast falls. With the PMOS
   at 5/8 the narrow gate left 0.55 codes at fast. The step is now within 0.25 code at every corner.

A timer that stopped the transient
   The timer's reset re-crossed its inverter and left the NAND's inner node floating, and the transient stopped
   with a time step too small. The stack order is swapped and a 20 MOhm pull-up replaces the reset, so the timer
   is not armed again when bias_fast rises after a loss of lock.

Single-point current readings after bias_fast falls
   After the fall the held ring supply's current alternated by about one fine code from one time step to the
   next, so single readings of a step near 0.1 code ranged from -0.47 to +0.76 codes. The bias_start bench now
   reads 1 ns means.


A co-simulated port wider than 32 bits
   Carrying the monitor's 11 bits out on the same d_cosim output port as the 34 code bits made the co-simulation
   hang: an Icarus port of 32 bits ran in 7 s, one of 33 bits never finished. The monitor's bits now leave on a
   second port and a dac_bridge of their own, with no inverters or loads, so the loop's code nets are unchanged.

Logic that misses setup at the kit's slow cells
   The first flow run of ``ctrl`` at 800 MHz with a 5% derate left -0.83 ns of setup slack at the SS Liberty (flow
   bench, commit f9ef323), over 200 endpoints failing. gain_cal takes the span of the band in use through a
   multiply and an add in the cycle after the band is scaled, and the integral accumulator forms its saturating
   sums in one cycle, which the code had assumed fits 1.25 ns. Both need another register stage. Full repair in
   the flow moved the slack by 9 ps, so the row stays pending until the long paths are pipelined.

A flow bench over its plan
   The plan allows 8 minutes for the flow bench. Detailed routing of about 10,900 cells alone takes 11 minutes on
   two threads, because its first passes meet about 1,840 metal-2 end-of-line violations at every utilisation
   tried from 30 to 45%. Trimmed repair, 30% utilisation and one site of cell padding brought the bench from
   1,358 s to about 950 s of wall time. Its time-out is 40 minutes.

A flow that broke under make test
   The flow bench passed under ``signoff sim`` but stopped at the floorplan in the clean-clone CI of commit
   652234a, with "No rule to make target 2_1_floorplan.sdc". CI runs signoff under ``make -j2``, whose flags and
   named-pipe jobserver reach the stock flow's own make through the environment, so its steps ran in parallel and
   raced on their shared result files. The bench now drops the outer make's variables before it calls the flow,
   and a run under ``make -j2`` then passed the floorplan with every result file in place (commit 55b0963).
