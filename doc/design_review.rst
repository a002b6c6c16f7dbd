Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and who were given only the
specification and the plan. They worked concrete cases through it and reported only faults they could show. The
plan was then changed. No limit of the specification was eased. A second reading of the plan and the
specification later added four cases (R9 to R12), found by reading alone with nothing simulated.

Each row names the test or run that covers it and says whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 16-cycle count of clk_div8 edges resolves 125 MHz of ring frequency, more than a band step, so band
       search and the relock check can pick a band that leaves the target outside the fine range.
     - serious
     - Frequency is counted in ring cycles: the div8 is a self-correcting Johnson counter whose state is captured
       with the Gray count at each window tick (15.6 MHz per 16-cycle window). The fine span is at least 1.8 band
       steps and the chosen band puts the target 0.3 step inside it.
     - The logic bench's cold starts at every N from 10 to 16 with three gain sets (``cold_*``), and its cases
       with the ring moved half a band step so that the search's first answer sits one band off
       (``first_band_R1_*``), each of which must lock with the target at least 0.3 band step inside the fine range
       (built). The model bench's cold starts at every N and corner (built). A sweep over 200 window phases is not
       built.
   * - R2
     - The tracking step moves the ring about 12 kHz a sign, so a 27 MHz hand-over error takes about 14 us to remove.
     - serious
     - Calibration sets the fine code directly, and the integral step is geared: large at hand-over, halved at
       each reversal of the summed sign, back to the tracking step before lock is judged.
     - The logic bench's gear case in ``tests/logic`` (the step halved at each reversal, the hold and the rail
       step), and its cold starts and relocks under cocotb against the plant with low and high gain sets (built).
       The model bench times cold lock and relock at every corner (built). Runs from the two extremes of the
       hand-over error alone are not built.
   * - R3
     - With alpha = 0.2 a sign repeats with probability 0.8, so a rule on runs of equal signs drops lock in normal
       operation and sets the sticky loss of lock.
     - serious
     - Lock needs four 16-cycle counts within 1 of 2N and the sum of the last 256 signs within 128. Loss of lock
       needs a count off by 2 twice, the sum past 224 twice, or the fine code within 16 codes of a rail.
     - The logic bench holds 100 us of lock with the budget's noise at the low gains and N = 16 and at the high
       gains and N = 10 with no loss of lock (``hold_100us_*_R3``), runs 1 ms in the model alone with the RTL's
       lock rules at three gain sets (``model_1ms_R3_*``), and pins the fine DAC, which must set loss of lock
       within 2 us (``pinned_dac_R3``) (built). Runs without noise are not built.
   * - R4
     - The two-sign sum crossing into clk_div8 as a data word is held only 8 ns, so at some phases a pair is lost or
       used twice.
     - serious
     - The fb front end sends +2 and -2 as two separate toggles, and a zero sum sends none, so no word crosses.
     - cocotb bench of front_fb and its receiver with fb and clk_div8 from one ring clock, N = 10 to 16, phase
       swept over a logic period in 32 steps (``tests/logic``). Built.
   * - R5
     - Calibration of the fine gain alone leaves alpha between 0.14 and 0.295, and the integral delay then gives
       up to 12.8 MHz of bandwidth and 2.5 dB of peaking.
     - serious
     - Kp*Icp*R tracks the fine gain by construction (constant-gm bias with a scaled copy of R, pump and DAC
       currents mirrored from one reference); calibration counts ring cycles; the model carries the delay.
     - The tracking bench reports the tracking error at each corner (built). The model bench's bandwidth and
       peaking rows take icp from the logic's own calibration against the gains it measures at each corner (built).
       A sweep with the window phase is not built.
   * - R6
     - The whole transistor loop needs 42 to 140 minutes a corner, beyond 30, and the oscillator bench at 64
       separate points costs up to 27 minutes.
     - serious
     - The whole loop runs at typical alone; two runs stand in at every corner. The oscillator bench steps its codes
       inside one transient. Every bench prints its CPU time and accepted steps.
     - CPU time and steps of each bench, in the datasheet's bench table. Built for the benches that exist.
   * - R7
     - The dithered fine code wraps from 1023 to 0, and the accumulator and a monitor reading over 256 cycles wrap too.
     - moderate
     - The accumulator saturates so that the dithered code stays within 0 to 1023, rails are reported, and the
       monitor window is limited to 16 to 256 cycles.
     - cocotb cases that drive the accumulator into both rails (``tests/logic``), and the monitor's cocotb test
       (``tests/logic/test_monitor_rtl.py``), which reads window code 7 as 256 cycles at 24.3 times the
       reference without a wrap. Built.
   * - R8
     - The ratio and P, S cross clock domains as words, so a step from 15 to 16 can be read as 31 or 0, and a
       mixed code can load S = 0.
     - moderate
     - The ratio is taken once stable for four logic cycles and inside 10 to 16. The counter copies P and S from a
       shadow register at reload, and no code stops it.
     - Divider bench sweeping the P, S update across the reload (built); the logic bench moves the ratio bits one
       at a time across a clock edge (``ratio_skew_R8``) and offers ratios outside 10 to 16 (``ratio_bad``)
       (built). P and S now launch on fb's falling edge through a toggle handshake, and the divider bench launches
       them there (built).
   * - R9
     - N = 16 with fb 3 ns late: a long UP pulse raises the ring by about 680 MHz to about 4.7 GHz, beyond the
       4.4 GHz the divider needs to reach. If it drops edges, UP stays on and the loop latches up.
     - serious
     - A clamp on vp, set by a replica of the transconductor, limits its extra current, and the divider is sized
       with margin beyond 4.4 GHz.
     - The divider bench holds the divider to at least 4.4 GHz at every corner; it divides right at 5.3 GHz, the
       highest clock tried, at tt, slow and fast (built). The clamp holds the extra current with UP held for 5 ns at
       code 31 to 71, 44 and 105 uA at tt, slow and fast, about +360 MHz at fast (tracking bench, built). The
       lock_late case bench (``make cases``, the whole transistor loop at tt, N = 16, fb 3 ns late) was run once
       on commit 1ac3f16: the ring peaked at 4.276 GHz against 4.056 GHz free-running, every feedback period held
       16 ring cycles, and the error went from 2,723 ps to within 10 ps of its final -246 ps from cycle 27 on. The
       run's transient ended, but the bench's first-edge check, since corrected, stopped it before it printed; the
       figures are from the run's saved waves through the corrected analysis. On the oscillator level with its tap
       buffers and the new start procedure, the bench ran end to end once on commit 857ef56: from 2,945 ps the ring
       peaked at 4.224 GHz, no feedback period divided by other than 16, and the error stayed within 10 ps of its
       final +3.9 ps from cycle 31 on, with 4.0 ps peak-to-peak over the last 32 of 64 cycles. Slow and fast have
       no such run.
   * - R10
     - A ref edge between the wrap of the Johnson state and the update of the Gray count captures the new state with
       the old count, so about 5% of counts read eight ring cycles low.
     - serious
     - A second copy of the Gray count is kept on the falling edge of clk_div8, and the captured Johnson state
       selects the settled copy.
     - The logic bench counts the model's ring with clock-tree delays and the reference phase swept
       (``count_capture_R10``), and ``tests/logic`` runs ``ring_count`` alone over the Johnson states (built).
   * - R11
     - In real lock the integral path moves the phase to the detector's zero, so the PFD sees the whole static skew
       every cycle. A transistor run started from presets with aligned edges measures the spur with almost no skew.
     - serious
     - The skew between the PFD's and the detector's zero is measured in block benches at each corner. The
       transistor run must start at the detector's zero with the matching fine code and measure the spur before its
       phase step.
     - The bbpd bench measures the offset of the detector's zero (built): the PFD's zero lies 1.95, 3.88 and
       0.97 ps from the detector's at tt, slow and fast (``signoff sim`` of the bbpd bench, commit 91f9845). The
       lock bench shows the other side of the case: 64 cycles from presets 55.6 MHz off end at a static -245 ps
       that the integral path has barely begun to remove. The loop bench's transistor run starts from the fine
       code meant to hold the detector's zero, but it settles 4.4 ps (tt) and 6.5 ps (fast) early of that zero with
       every sign the same, so its spur is read at a skew of about 7 ps (pending:
       ``case_spur_at_detector_zero``).
   * - R12
     - After a ratio step lock is either later than 1 us, when the sign history is cleared, or can be set before
       phase lock, when it is kept, because a wrong fine code leaves about 83 ps of phase error with the right mean
       frequency.
     - moderate
     - After acquisition the history is cleared and lock needs 64 new signs within 32 alongside the four count
       windows. Relock and cold-lock times end when lock is high and the phase has settled.
     - The logic bench relocks and checks that lock falls and rises again only on 64 new signs
       (``relock_signs_R12``), and every relock and cold-lock time ends at a settled lock (built).

Review of the first closed loop
-------------------------------

The netlists of the first closed loop (every analog block as transistors, locked at typical in CI) were read,
with the waveform of its lock run, its benches and its CI run. Two short runs checked what that reading suspected.
One was an operating point of the bias, pump and prop, and the other a transient of the ring with its eight buffers
and the clock loads of the loop. The revised plan then went with the specification to one reviewer who had no part
in it and who looked for faults at mode changes, in the sequences of the logic and in the CPU plan. Four of its
five findings held, and the fifth, the dithered fine code reaching 1024, was already covered by R7.

Each row names the test or run that covers it and says whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The oscillator bench measured a different oscillator from the one in the loop. At its quiescent point the
       transconductor feeds 80 uA at tt (66 uA at slow) into the ring supply, about 13% of the ring current, and
       the oscillator chain left prop out. At the same codes the loop ran 358 MHz (9.0%) faster than the bench at
       band 23 and 10.4% faster at band 18. The presets were therefore 55.6 MHz off, the pump code was set from the
       wrong gain with alpha near 0.26 instead of 0.18, and the range rows described another set of bands.
     - serious
     - One oscillator level, ``oscillator``, holds the bias, pump, prop, both DACs, the ring, the eight cml2cmos
       buffers and a tap buffer on every phase. The top level of the loop uses it, and so do the osc bench, the
       preset search of the lock bench and the tracking bench. On the benches the pump is idle with up, dn and
       cp_en low, so vp sits at its quiescent point through R.
     - The osc bench measures the range rows again with this level at every corner (built). The freerun case bench,
       run by ``make cases`` and not in CI, compares a whole-loop run at tt with reset held against the oscillator
       chain at the same codes (built). Its run at tt put the loop 0.041% below the chain at the loop's own 2 ps
       step, and the datasheet records it.
   * - F2
     - The eight phases carried unequal loads. The dummy loads were 2 + 2 fins, while the clock gate of the
       prescaler was about 18 fins and that of the div8 about 28. At 4.4 GHz and tt on nominal devices ck4 landed
       3.4 ps late and ck0 1.7 ps late, with edges of 12 and 9 ps against 5 ps. That is most of the 4 ps quadrature
       row before any mismatch, and slow edges turn noise into jitter.
     - serious
     - Every phase drives one identical buffer of two inverters (``tapbuf``). The prescaler sits behind the buffer
       of ck0 and the div8 behind the buffer of ck4, so no phase sees the clock gate of a divider.
     - The osc bench prints the largest deviation of the eight phases from equal spacing (``spacing_ps``) at the
       points nearest 2.5, 4.0 and 4.4 GHz, and a row of the project's own (``phase_spacing``) holds it within
       0.5 ps at every corner (built).
   * - F3
     - The lock run ended away from the lock point of the loop. After 64 cycles from presets 55.6 MHz off, the
       proportional path held a static error of -245 ps, every detector sign was the same, and the integral path
       had moved 1.4 ps in 32 cycles. The lock_typical row passed on its peak-to-peak figure alone. Each cycle the
       pump lifts vp by 35 mV, which decays with the time constant of R and Cp, so the proportional path removes
       0.22 ring cycles (56 ps) in every reference period. A hand estimate puts the resulting reference spur near
       -13 dBc against -32 dBc, and the lock detector would never assert.
     - serious
     - The lock bench finds its presets with the oscillator chain alone, without free runs of the whole loop, and
       during the run places the reference 100 ps ahead of the predicted fb edge. It prints the mean error of the
       last 16 cycles and how many detector signs of each polarity fell among them. Rows on the lock point, a mean
       within 15 ps of zero with signs of both polarities, come with the geared acquisition of the logic.
     - The lock bench prints these figures, and releases the loop in geared acquisition through the logic
       co-simulated in Icarus. The rows of the project's own ``lock_point`` (mean error of the last 16 cycles
       within 15 ps) and ``lock_signs`` (signs of both polarities among them) judge it at tt (built). Over 44
       cycles (CI run of commit 24b6d8a) lock_typical is met at 7.89 ps and lock_point at -1.33 ps, but every one
       of the last 16 signs is late: the loop is still walking at the tracking step towards the detector's zero
       near -2.3 ps (pending: ``ridal:spec:lock_signs``). The 42-cycle run had met lock_signs with 2 early signs
       that were the end of the early run on the rise from the integral's undershoot.
   * - F4
     - CI did not fit its time limit. The first CI run took 81 minutes on 8 cores, and a run of the same commit on a
       clean clone during this review took 103. The lock bench alone used 103 minutes of CPU under a time-out of
       115, where the plan allowed 60 and the hard limit is 120. The model, loop and mismatch benches and the reruns
       of osc and model with doubled wire loads would add about 300 minutes of CPU.
     - serious
     - Whole-loop runs are sized at 15.5 s of CPU a nanosecond, and the lock bench is cut to 42 reference cycles
       from its first regular edge, within 45 minutes of CPU. The osc bench is cheaper, with a largest step of 4 ps
       and shorter windows.
       ``.ci/run`` prints its wall time, and the bench cost table of the datasheet gives the CPU time and steps of
       each bench.
     - The wall time printed by ``.ci/run`` and the bench cost table of the datasheet (built). The clean-clone
       CI run of commit 24b6d8a took 97 minutes, with the lock bench at 72.7 minutes of CPU for 44 cycles and
       361 minutes of CPU in all, on a machine that ran the same code 1.1 to 1.4 times slower than for the CI
       run of commit 5fa1540; the finding stays open.
   * - F5
     - Tracking misses by -36% at slow and -70% at fast. Calibration measures only the fine gain, so at -70% the
       calibrated alpha is about 0.05 and the bandwidth near 2 MHz, below the 5 MHz of its row.
     - serious
     - The circuits must track. The transconductor needs headroom at slow, and the unit current of the fine DAC
       must follow the reference of the pump at fast.
     - The tracking row at every corner, and the bandwidth rows of the model bench with the gains it measures at
       each corner (built). The tracking row is met at every corner with the PMOS gm reference (-3.36% and +1.57%).
   * - F6
     - Lock detection judges 256 signs while both time budgets allow for 64. If the 256-sign sum holds only signs
       taken after acquisition, lock comes 1.02 us after it and relock takes 1.62 us. If the sum runs on, 64 new
       equal signs bring it to at most 94 against 128, so a static skew held by the proportional path reads as lock,
       and the count cannot tell the difference.
     - serious
     - The sum is cleared when the gear returns to the tracking step, and lock needs the next 64 signs to sum within
       32 alongside four count windows. The 256-sign sum then serves loss of lock alone.
     - Relocks from 15 to 16 and back under cocotb, timed from ctrl against the plant (``relock_*``), and cases
       with the integral path frozen 2 MHz off at the low and high gains, where lock must stay low
       (``frozen_2mhz_*_F6``) (built).
   * - F7
     - Below 3 GHz the captured count word is overwritten before the logic loads it. With a tick every two
       reference cycles each word is held 8 ns, and the synchroniser with its edge detect loads it two to three
       logic periods later, which is 6.4 to 9.6 ns at 2.5 GHz. There half of the phases load the next word, so
       windows become 14 or 18 cycles long, a 16-cycle count can be 312 MHz off and a 128-cycle calibration count
       39 MHz off.
     - serious
     - Window ticks are at least four reference cycles apart, and each captured word is held until the logic has
       loaded it.
     - The logic bench with the plant's ring running free at 2.35 and 2.45 GHz, where every count must be within
       one of 16*f/f_ref (``count_low_ring_F7``) (built).
   * - F8
     - A relock that takes its band step from 16-cycle counts can land up to 70 MHz off. At an 80 MHz band step
       adjacent 16-cycle counts differ by 5.12 ring cycles and read 4, 5 or 6. On a reading of 4 the logic moves
       four bands for a 250 MHz step and lands 70 MHz high, and the gear, sized for 15 MHz, needs 93 more cycles,
       so relock takes 1.15 us.
     - serious
     - After the new codes are set, one 32-cycle count runs with the pump off, and the fine code is set from its
       reading before the gear starts, which leaves less than 10 MHz.
     - Logic-bench relocks from 15 to 16 with the recorded band step forced to 62.5 and 93.8 MHz, which must end
       within 1 us (``relock_step_62m5_F8``, ``relock_step_93m8_F8``) (built).

Review of the loop-control refinements
--------------------------------------

Building the logic changed five points of the plan's Logic section: the tracking step is chosen at calibration
(shift 3 instead of 4 when the fine span dc exceeds 7 N), the gear starts four shifts above tracking after a
calibration or preset and six after a relock or rail step, holds its first pairs, takes back the loop's lag at a
reversal and quarters its step at large shifts, and a relock whose landing falls outside the fine range derives
the band step again from its count and repeats its walk once. A change note with these points went with the
specification and the plan to one reviewer who had no part in them. It read the specification and the plan in
full and nothing else, ran nothing, and reported five faults with worked cases (C1 to C5 below) and six points
it could not judge.
The note it read described the reversal as a halving, before the quartering was added, and a hold of 10 pairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - C1
     - One step of the tracking shift cannot hold beta across corners if the fine gain at fast is four times that
       at tt (dc near 312), and beta jumps 1.8 times between adjacent ratios where the rule switches (N = 11 and
       12 at tt), so peaking could pass 1.5 dB at fast and at ratios the model does not judge.
     - serious (as reported)
     - The measured gains do not bear out the first part: the model bench measures a fine gain of 155 kHz a code
       at fast and N = 16 (dc about 81) against 143 kHz at tt, since tracking now misses by +19% at fast and not
       by a factor of four. The switch between adjacent ratios stands: the model bench judges N = 10 and 16 only.
     - The jitter-transfer rows of the model bench at every corner and wire = 2 (built). Ratios 11 to 15 are not
       judged by any run.
   * - C2
     - A hold of pairs at a preset start keeps the integral still for the first 20 of the lock bench's 42
       cycles, so the run may end at a static skew held by the proportional path with equal signs.
     - serious
     - A preset start now holds no pairs; the hold follows a calibration, a relock or a rail step, where the
       pump comes on at any phase.
     - The lock bench's ``lock_point`` and ``lock_signs`` rows at tt (built), and the gear case of
       ``tests/logic``, which checks that a preset start holds no pairs, and that a rail step holds up to 12
       pairs that leave the accumulator unchanged before the next pair steps it (built).
   * - C3
     - At slow and N = 11 to 10 the tracking shift is 3, so the wide gear slews half as fast, and a re-walk after
       a misread band step can land 20 MHz off or near a rail, which would take relock past 1 us.
     - serious (by estimate)
     - Not changed. The model bench relocks 10 to 11 and 11 to 10 at every corner with its own measured gains,
       and the logic bench relocks with the band step forced to 62.5 and 93.8 MHz at typical gains.
     - Model bench relock row at every corner (built). A forced band step at the slow gains is not built.
   * - C4
     - The take-back at a reversal could remove more pairs than were stepped since the last reversal, throwing a
       landing that was already close about 3 MHz off.
     - minor
     - The take-back is now at most the pairs stepped since the last reversal.
     - The gear case of ``tests/logic`` checks the take-back after five pairs (built). No case reverses after
       fewer than three pairs yet.
   * - C5
     - A preset start takes dc as 78, which would choose the wrong tracking shift where the real span is far
       larger (dc near 312 at fast).
     - minor
     - The measured spans do not bear it out: dc is about 81 at fast and N = 16 and about 110 at N = 10, so the
       default picks the same shift as a calibration there. No shift preset was added.
     - The model bench prints the span behind each figure (``kfine_n10_khz``, ``kfine_n16_khz``) (built).

Of the points the reviewer could not judge, three are answered by the logic and its runs. A one-step ratio change
moves the count by exactly the loss-of-lock margin, and every relock case of the logic bench checks that ``lol``
stays low. A failed 64-sign judgement is followed by a judgement of the next 64 signs, since ``lock_detect``
judges each group of 64 in tracking; no case forces a failed first judgement. The band set's
lowest clk_div8, about 244 MHz at fast, gives three logic periods of 12.3 ns against the 16 ns between ticks, and
the F7 case runs the counts at 2.35 GHz. Still open: a fine code that ends acquisition within 16 codes of a rail
without reaching it sets loss of lock, since tracking has no band step.

Review of the self-calibrating loop
-----------------------------------

The logic, the z-domain model, the event-level plant and the logic bench were read beside the clean-clone CI run
of their commit by one reviewer who had no part in them, hunting places where a model row reads as met while the
transistor loop would miss it. F9 was confirmed by an AC run of bias and prop at tt, F11 with the model's own
functions and the others by reading the lines named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F9
     - vpref, the far end of R, was a 4-fin PMOS diode at 20 uA with 1 pF. An AC current into vp at tt saw
       9.57 kOhm at 1 MHz, 4.58 kOhm of it in vpref, against R = 5 kOhm, so each pump pulse moved the ring about
       twice as far as the model's alpha. The lock run decayed by 0.70 to 0.72 a cycle where the model read
       alpha = 0.136.
     - serious
     - vpref is held by a local loop: a 1/4 copy of the transconductor senses vpref and a 128-fin follower
       absorbs the current through R. The transconductor keeps its size, because against the stiff vpref its gm
       reads 733 uS at tt and still gives alpha = 0.18 at 4 GHz. The model takes alpha and its carry from pump
       pulses through pump, prop and the oscillator level at its corner, and gain calibration's constant is
       derived from them.
     - The vpref bench's ``vpref_share`` row at every corner (built). The model bench's pulse runs at every
       corner, printed beside the static alpha (built). The lock bench's ``decay_per_cycle`` beside the model
       bench's alpha at the same code (built). ``model_agreement`` on the loop bench, 2.0 to 5.6% (built).
   * - F10
     - A relock rescaled the pump code with the fine span of the band calibrated at cold start. Walked from 10 to
       16 one step at a time at slow, the loop ended at pump code 10 instead of 17 (alpha = 0.069, 3.25 MHz).
     - serious
     - Cold start measures the fine span at the home band and at two of bands 2, 12 and 22, and every band or
       ratio change takes the span from a piecewise line through the three. The pump code, the fine gain and the
       tracking step follow it.
     - The logic bench's walks 10 to 16 and 16 to 10 at three gain sets, which check the pump code after every
       step against a fresh calibration (built). The model bench's walks at every corner and wire load, whose
       final codes the jitter-transfer rows take (built).
   * - F11
     - sigma = 3.8 ps was typed in, and beta grows as 1/sigma. At slow and N = 10 the peaking was 1.01 dB at
       3.8 ps and 1.91 dB at 1.9 ps.
     - serious
     - The jitter-transfer rows take the worse of sigma and sigma/2, with sigma at the budget's 3.8 ps until a
       corner's noise estimate exists. The bench prints zeta at the lowest alpha and sigma/2.
     - The model bench at every corner and wire load (built).
   * - F12
     - The plant gave the detector's decision 1 ps before fb, so the fb front end paired the current sign, while
       on transistors the StrongARM decides tens of ps after fb and the same front end took the previous sign.
     - serious
     - The plant shows the sign the corner's measured decision time after fb, with its offset. The front end
       takes the sign on fb's falling edge, so the transistor loop pairs the current sign too. The model's delay
       is derived from the capture edge, the pairing and the synchronisers at each N.
     - The model bench's detector runs at every corner; the delay testbench through ctrl in Icarus at N = 16
       and 11 over all eight div8 phases (built). Cold lock and relock re-timed at every corner and wire load
       (model bench, built).
   * - F13
     - A case was rejected only when it crashed, so a cold start that locked and then set loss of lock read as
       met.
     - serious
     - A case with any miss reports its time-out, in the model bench and the logic bench.
     - A model test with a forced miss reads the time-out (built).

The reviewer also left two points to the designers. Loss of lock had no way back short of a reset; the sequencer
now starts again from band search and holds ``lol`` until reset, and the logic bench pins the fine DAC until loss
of lock, releases it and requires lock again within the cold-lock limit. The model's grid of every fourth band
hides the band-step error of walks over several bands; the walks run on that grid and do not show it.

Review of the repairs
---------------------

The repairs above changed the plan in seven points: the local loop that holds vpref, alpha and its carry from
pump pulses, the detector's sign taken on fb's falling edge, the fine span measured at three bands, the gear's
20-pair hold and its level-pair rule, the new band search after loss of lock, and the plant's decision time with
the model bench's walks. A change note with these points and their measured figures went with the specification
and the plan to one reviewer who had no part in them. It read those three documents and nothing else, ran only
arithmetic, and reported eight faults with worked cases. It found that the falling-edge capture pairs every sign
correctly, since fb stays high for at least 455 ps and the detector decides within 80 ps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - P1
     - gm times R is 2.57 at slow, 3.67 at tt and 4.35 at fast, so Kp*Icp*R misses the fine gain's tracking by
       -30% and +19%. One gain-calibration constant then gives alpha = 0.126 at slow, and the peaking at sigma/2
       reaches 1.53 to 2.05 dB at N = 14 and 16.
     - serious
     - The transconductor now runs at low density from a PMOS constant-gm reference whose resistor copies R, so gm
       times R holds within -3.4% and +1.6% (tracking bench, commit 96f3f12), and alpha from pump pulses at slow is
       0.160 at N = 10 and 0.177 at N = 16.
     - The tracking bench at every corner, and the model bench's jitter-transfer rows at slow with the logic's one
       constant (built). N = 14 is judged only inside the walks.
   * - P2
     - A relock that reads an 80 MHz band step as 62.5 MHz lands 70 MHz high, within 16 codes of a fine rail at
       the least span.
     - serious
     - Answered in part. A landing outside the fine range derives the band step again from the check count and
       walks once more, and loss of lock is judged only in tracking after lock. The band step is not yet taken
       from the span counts at bands 12 and 22.
     - The logic bench's relocks with the band step forced to 62.5 and 93.8 MHz at typical gains (built). The
       same at slow gains is not built.
   * - P3
     - The plan does not say where the loss-of-lock rules act. Calibration sets fine codes 0 and 1023, which would
       trip the rail rule at once and loop through band search for good.
     - serious (as reported)
     - The rules act only in tracking and only after lock (``lost_lock`` in ``lock_detect``), so calibration and
       acquisition cannot set ``lol``.
     - Every cold start and walk of the logic bench checks that ``lol`` stays low (built). A rail forced during a
       relock is not built.
   * - P4
     - Four 64-cycle counts with their settling take about 1.09 us, not the 0.5 us of the note.
     - minor
     - The cold-lock figures come from the closed runs, not from the note's sum.
     - Cold starts of the logic bench and the model bench, with a ratio change during calibration in the logic
       bench (built).
   * - P5
     - At N = 10 the relock's first phase takes about 183 ns against the plan's 150 ns, and with the 20-pair hold a
       relock needs 0.91 us, so one failed 64-sign judgement takes it past 1 us.
     - minor
     - The check count is now 16 cycles. A failed judgement still costs 256 ns.
     - The walks of the logic and model benches, timed at every step (built).
   * - P6
     - The tracking step moves beta in 2:1 jumps between neighbouring ratios (0.0014 at N = 13 and 0.0025 at N = 14
       at tt), so zeta at N = 14 and sigma/2 falls below 1.2 once alpha is 6% low.
     - minor
     - Not changed.
     - The model bench prints zeta at the lowest alpha and sigma/2 (built). N = 13 and 14 are judged only inside
       the walks.
   * - P7
     - Code 16 at N = 16 implies code 7 at N = 10, where one code step is 14%.
     - minor
     - The pump-code-step row holds from code 8 up. A smaller unit current was not tried.
     - The pfd_pump bench's code-step row (built).
   * - P8
     - A 64-cycle count reads the span to 7.8 MHz, so N = 16 near band 25, extrapolated from bands 12 and 22, is
       known to about 8%, and band 31 to about 15%.
     - minor
     - Not changed. The walks hold the pump code within one code of a fresh calibration at the bench's gain sets.
     - The logic bench's walks at three gain sets (built). The worst count phases are not forced.

Left unjudged by the reviewer: how a level pair is seen through the synchronisers, the follower's 60 uA sink
against pump codes of 23 and more, the headroom at the crossings, the noise of the vpref loop, the clipping of
the transconductor for errors above about 0.75 ns, and the extra 57.5 uA, which it put at 40 uW.

Review of the corner repairs
----------------------------

The repairs for every corner changed the plan in five points: the transconductor's PMOS constant-gm reference,
the P, S launch from fb's falling edge, the loop bench with its settling and transistor runs, the random-jitter
estimate, and the crossings with the planted ring fault. A change note with these points and their measured
figures went with the specification and the plan to one reviewer who had no part in them. It read those three
documents and nothing else, ran only arithmetic, and reported thirteen faults. The answers below were checked
against the logic and the benches' runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - Q1
     - The transistor run of at least 24 cycles takes 25 to 37 minutes at the plan's CPU a nanosecond, and a
       settling run of 100 cycles at 2 ps another 34 to 69, so the loop bench cannot fit 45 minutes a corner.
     - serious
     - Confirmed in part. The settling run takes 51 to 64 cycles, sized from the corner's own alpha. The bench took
       32.5, 31.9 and 51.9 minutes of CPU at tt, slow and fast (loop bench, commit d1988f6); at fast the transistor
       run falls back to 1 ps. Open: the fast corner is over the plan's 45 minutes.
     - Every run of the loop bench prints its CPU and steps (built).
   * - Q2
     - A preset fine code read with the pump idle leaves out the proportional path's share at the PFD's static
       skew, so the run started in lock relaxes to a skew held by the proportional path, every sign the same,
       and the integral sign after the step may be the sign of that drift.
     - serious
     - Confirmed. The transistor run's fine code includes the proportional share, but the chain's reading misses
       the loop by 0.02 to 0.04%, and the run sits 4 to 7 ps off the detector's zero before the step. An in-loop
       frequency reading at the presets, with reset held, is the planned fix. Open.
     - The loop bench prints the mean error and the detector signs before the step (built; pending:
       ``case_spur_at_detector_zero``).
   * - Q3
     - P and S are undefined from reset until the first handshake completes.
     - serious
     - Not a fault of the logic as built: the launch shows the start code, decoded from the ratio pins (16 when
       they are out of range), from reset until the first word launches.
     - The Icarus reset test fails on any unknown output, and the logic bench's ``divider_launch`` case checks
       every P, S change (built).
   * - Q4
     - The PMOS reference carries only 28 mV across its resistor at tt, so a threshold mismatch of 3.9 mV between
       its two devices moves gm times R by about 14% at one sigma, which calibration does not see.
     - serious
     - Open. The fixed-seed mismatch run of bias, prop and pump (gm_mc bench, 20 seeds at tt, commit 08cb8ff)
       gives sigma(gm*R) of 36.0% and 38.4% for the product that sets alpha. The gm reference's 4-fin NMOS mirror
       Nqd and Nqm moves gm by 30.7% and 17.5% a sigma each, more than the PMOS pair the arithmetic counted
       (10.4% and 7.1%). Three resized references (commits 20f48d3, 700609c and eb2f519) gave 15.3%, 12.6% and
       3.36%, and 16.6%, 16.9% and 9.40% for alpha, but each moved tracking at slow past 8% (-8.81% to -9.64%),
       so none is taken (datasheet, Mismatch of the proportional gain). Calibrating the proportional path itself
       with a held pump pulse and a count would remove the term.
     - The gm_mc bench's rows ``gm_mismatch`` and ``alpha_mismatch``, at most 4% (built, missed, pending).
   * - Q5
     - The worst relock of the logic bench leaves 12 ns to the 1 us row, and the low-density transconductor
       compresses corrections for errors of a fraction of a nanosecond, which the linear model misses.
     - serious
     - Open. The model takes alpha from 50 and 150 ps pulses of both signs, not from large errors.
     - The relock rows of the model bench at every corner (built); a large-signal map of the proportional path is
       not built.
   * - Q6
     - The 50 ps step comparison stays within 20% for any alpha from 0.108 to 0.291, so it can pass for a wrong
       reason.
     - moderate
     - Partly answered. The comparison runs the sign-level model at the corner's pulse gains, and the bench prints
       the proportional and integral signs apart. A decay fit of the first cycles against the model's alpha is
       not built.
     - The loop bench's ``step_error_pct`` and ``correction_sign`` (built).
   * - Q7
     - A ratio taken while a word is in flight is dropped, so a fast walk ends at the wrong N.
     - moderate
     - Not a fault of the logic as built: a word that differs from the last one sent is offered again as soon as
       the last is acknowledged.
     - The logic bench's walks and its ``divider_launch`` case (built).
   * - Q8
     - At N = 10 the pump code is 4 to 8, where one step is 12.5 to 25%.
     - moderate
     - Not changed. The bandwidth and peaking rows judge the rounded codes at every ratio the model bench runs.
     - The model bench's jitter-transfer rows (built).
   * - Q9
     - The random jitter is estimated at one ratio a corner, so slow at N = 10 is never estimated.
     - moderate
     - Not a fault as built: the estimate runs at N = 10 and 16 at every corner and the row takes the worse. N = 11
       to 15 are not estimated.
     - The model bench's ``rj_ps`` (built).
   * - Q10
     - A noise charge into the ring supply moves the phase through Kring as well as through the ISF at an output
       node, and the two are comparable. .noise at points along the cycle needs each device held at its transient
       voltages.
     - moderate
     - Partly answered. Each ring device is held by DC sources at the node voltages of the free run, and the
       block noise reaches vring through Kring. The supply side of the ring devices' own noise is not counted, and
       flicker is not reported apart.
     - Known-answer tests of the ISF and the integral (built).
   * - Q11
     - The kicked runs may add 3 to 10 minutes to a model bench budgeted at 12.
     - minor
     - The noise runs add 110 to 172 s a run (model bench at tt, slow and fast, commit b4527bf).
     - The model bench prints its CPU (built).
   * - Q12
     - A held UP during acquisition rails the fine code, and a rail steps the band, so the band can walk past
       4.4 GHz.
     - minor
     - Open. No case drops fb edges during acquisition.
     - None yet.
   * - Q13
     - The cold-start budget table leaves out the spans at two more bands.
     - minor
     - The model bench's cold lock covers the whole sequence, at most 3.82 us at slow (model bench, commit
       e340cf2). The plan's table is not updated.
     - The model bench's cold-lock row (built).

Left unjudged by the reviewer: the vpref loop's stability, the start-up and headroom of the reference at slow and
cold, the clamp at fast and at the crossings, spur sources other than the static skew, the timing of the
behavioural oscillator's edges, and the monitor's first window.

Rerun with doubled wire loads
-----------------------------

The rerun of the ring and the proportional node with every wire load doubled (osc and model benches at commit
5bed86e, prop bench at commit f7bdaed, every corner) added three cases to the table. They come from the runs,
not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - W1
     - At slow with wire = 2 the walk step from 11 to 12 relocks in 1.098 us, over the 1 us limit, after a
       -1.95 ns hand-over error and two 64-sign lock judgements.
     - moderate
     - Open. No row judges relock at wire = 2, and at wire = 1 the worst is 0.909 us.
     - The model bench's walks at wire = 2 (recorded in the datasheet, no row).
   * - W2
     - A wire load on vp entered in pF leaves the proportional pole at 63.7 MHz at slow and wire = 1, above the
       pole row's 60 MHz, so a limit judged at wire = 1 alone lets the slip pass.
     - moderate
     - The pole is judged at wire = 2 too, where the same slip gives 46.6 MHz.
     - prop_pole_wire2 and the planted fault ``wire_pf.patch`` (built).
   * - W3
     - The upper jitter-transfer bandwidth narrows most under the doubled loads, 10.26 to 10.48 MHz at fast,
       through the ring's gain and the pump code chosen, not through the node.
     - minor
     - None needed: 1.52 MHz of margin is left.
     - jtf_bandwidth_high_wire2 (built).



Review of the loop at every corner
----------------------------------

The loop bench, the random-jitter estimate, the tracking bias and the doubled wire loads were read beside a
clean-clone CI run of their last commit, by one reviewer given the specification, the plan and the design. Its
oscillator-level runs used the project's own cells at fixed codes. Each finding was checked against those runs'
logs or the benches' own output, and the plan was changed. The rows below give what was built against each, and
the run that shows it (``signoff sim`` of the named bench at the named commit).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - G1
     - Random jitter of 22 to 29 ps against 5 ps, nearly all of it the constant-gm core's white noise mirrored
       about 24 times into the ring through the DAC mirrors, and a filter on the gate line alone leaves the ring,
       the DACs and the proportional path at 4.2 to 4.4 ps.
     - serious
     - The ring, both DACs and the transconductor carry twice the current, the fine DAC's local mirror ten times
       its current, and the DAC gate line is low-passed at 6.4 kHz (125 kOhm, 200 pF). While bias_fast is high
       a narrow gate and sixty slices drive the line, with a wide gate on a local timer for the first part of the
       bias wait; the slices fade over about 200 us once it falls. The DAC reference's noise is gone from the
       estimate. The bias term left is the gm reference through vpref and the transconductor. A bypassed filter
       on its line gave 3.62 to 3.75 ps but is not in this release, because the benches' node shunts read its
       transconductor 5 to 6% low. Open.
     - random_jitter (5.83 ps at tt, 6.14 at slow, 5.59 at fast, model bench, spec stage of the clean-clone CI of commit 791fc72), bias_settle (at most
       0.0028%) and bias_bypass_step (at most 0.24 code, bias_start bench at every corner, commit 04e8266), the
       logic bench's bias_fast checks.
   * - G2
     - The band set misses 2.5 to 4.0 GHz at the crossings of temperature and passives, which the three corners
       cannot see, because the DAC current follows T/R.
     - serious
     - The DAC reference is the sum of a PTAT share and a Vgs/R share over a copy of R, and the band set is wider
       (1.70 to 5.20 GHz at tt). The DAC current per fin stays within 0.80 to 1.33 of typical at every crossing.
     - range_low_crossings (at most 2.24 GHz), range_high_crossings (at least 4.51 GHz), reference_unit and
       reference_unit_crossings (band_ends bench, spec stage of the clean-clone CI of commit 791fc72), and the planted fault ``flat_share.patch``.
   * - G3
     - The die warming after lock runs the fine code into its guard, sets lol and starts a band search.
     - serious
     - The reference is set for the oscillator's least drift at fixed codes: 0.46, 0.71 and 1.08 MHz/K at tt,
       slow and fast, so a die warming by 8 K moves the ring by at most about 31 fine codes. The band step while
       tracking is not built yet.
     - oscillator_drift (drift bench at every corner, commit 26660b1).
   * - G4
     - Tracking misses by +24.2% at ff, -40 C, R +20%, where the DAC mirrors ran at 0.6 of their density.
     - serious
     - The new reference holds the DAC and pump density within 0.80 to 1.33 of typical at the crossings.
     - tracking at tt, slow and fast (-7.50% at slow, commit 04e8266), and at the four crossings of
       ``make crossings`` (datasheet, Corner crossings).
   * - G5
     - CI had little room left, and the lock bench's time-out was 100 minutes against the plan's 75.
     - serious
     - Every bench's time-out is at most 75 minutes. The spec stage of the clean-clone CI of commit 791fc72 took
       3,909 s on 8 cores, and its benches' CPU sums to about 508 minutes, over the plan's 480, with the loop
       bench at fast at 77.8 minutes of CPU. Open: the held runs that came with this release cost about 26 of
       them.
     - .ci/run's printed wall time (65 min 22 s for that run, before its planted faults), the datasheet's bench
       cost. The clean-clone CI of commit e7eae6e took 89 min 14 s on this machine, 3,029 s of it the spec stage
       and 2,317 s the planted faults, and the landing CI of commit fc02aa1 took 98 min 22 s. The landing CI of
       the release after it stopped at 119 min 46 s, when the pump fault, whose model bench ran its three corners
       and its block simulations one after another, passed its 60-minute time-out. The model bench now runs its
       independent simulations at once and every bench but lock and loop runs at niceness 5. The planted faults
       alone then took 20 minutes on this machine (commit 31c27a5, every fault caught). The clean-clone CI of
       commit 3fc0f85 took 71 min 55 s on this machine and its landing CI 85 min 23 s, within the 90-minute
       plan. The model bench's ISF runs now start beside its pulse runs and its closed-loop cases run three at a
       time, which shortens the pump fault's three corners. Open: the CPU sum, 464 minutes at commit 3fc0f85 and
       about 505 with the flow and ring_mc benches that came after it.

Review of the quiet reference
-----------------------------

The change above (twice the ring current, the wider band set, the summed DAC reference, the filtered gate line
and its bypass, and the gain calibration's numerator of 99) went as a change note with its measured figures,
with the specification and the plan, to one reviewer who had no part in it. It read those three documents and
nothing else, ran no simulation, and reported eight faults by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - H1
     - The gm reference keeps about 14% sigma of gm times R, so at slow (-7.5% tracking) a die at -2.3 sigma
       falls under 5 MHz of bandwidth and its zeta near 0.86.
     - serious
     - Open. A K = 8 core sized for 3.6% tracked -9.9% at slow and was not kept.
     - The fixed-seed mismatch run of bias and prop, the gm_mc bench: sigma of gm*R 36.0% at tt (``signoff sim``
       at commit 08cb8ff), with three recorded sizing attempts in the datasheet's section Mismatch of the
       proportional gain.
   * - H2
     - The new reference's own mismatch is not reported, and the band set's ends clear the plan's 2.3 to 4.4 GHz
       by only about 2.5% at the worst crossings.
     - moderate
     - Open. The specification's rows (2.5 to 4.0 GHz) are met with 10% and 13% margin at the worst crossings.
     - band_ends with mismatch (not built).
   * - H3
     - The leakage drop across the filter resistor is 0.41 mV at 125 C (0.50 mV at R +20%), 21 to 55 fine codes,
       and the fine code walks that far after the bypass opens.
     - minor
     - The drop is 308 to 326 uV at 125 C at slow, about 58 codes at R +20%, and the line reaches it over about
       25 us after the bypass opens, which the loop tracks as a slow drift. Open: halving the resistor and
       doubling the capacitor halves it.
     - bias_start's leak_codes_125.
   * - H4
     - Opening the bypass at acquisition adds 5 to 11 fine codes to the hand-over error.
     - minor
     - The narrow gate that opens at acquisition steps the line by at most 0.24 code; the wide gate that settles
       the cold start opens inside the bias wait, and the slices remove its charge before the wait ends.
     - bias_bypass_step and bias_settle (bias_start bench at every corner, commit 04e8266).
   * - H5
     - At the bottom of the band set at the crossings (1.29 GHz) the logic clock is 161 MHz, and a tick takes 12.4
       to 18.6 ns to load against 16 ns between ticks.
     - minor
     - Open. Band search visits the lowest bands only at the high-R, cold crossing.
     - None yet.
   * - H6
     - With the sum at +0.04%/K the note gives no measured drift, and the plan's -0.10%/K ring figure predicts
       -2.5 MHz/K.
     - moderate
     - The drift bench measures it at every corner.
     - oscillator_drift.
   * - H7
     - A band step while tracking, with a recorded step off by up to 15% plus a count's resolution, sets lol.
     - serious
     - The band step while tracking is not built; the rule must return to the geared step and clear the sum.
     - None yet.
   * - H8
     - The fine LSB (0.35 MHz in the lowest bands) and the band step exceed the plan's budget table.
     - minor
     - The plan's 0.3 MHz holds in the bands used for 2.5 GHz (0.28 to 0.30 MHz, osc bench); the lowest bands
       reach 0.35 MHz.
     - osc bench's kvco_fine figures.

Left unjudged by the reviewer: the start-up of the two reference shares at ss, -40 C, 0.665 V (the band_ends
bench runs that crossing's operating point and its ring), the follower loop's stability, the transconductor's
linearity, and the CPU of the new benches against the plan.

Review of the built loop
------------------------

Every part of the specification now had a figure when the built loop was read beside a clean-clone CI run of
commit 303cba3, by one reviewer given the specification, the plan and the design, with short runs of its own on
the project's cells at fixed codes. The rows below give what was built against the findings on the benches'
start, the quadrature run and the CI's time, and the run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - J1
     - Gain calibration measured only the fine DAC, so alpha rested on gm*R, the pump unit and the fine DAC unit
       matching. The gm_mc bench gave sigma(gm*R) 36.0% and sigma(alpha) 38.4% over 20 seeds at tt, worst seed
       -70.5%, alpha near 0.053 at N = 16.
     - serious
     - The logic is to read the proportional path itself (UP and DN held at code 2, counted over 64 reference
       cycles). On the circuits, the gm_mc bench now gives each seed's reading, code and alpha. Open: sigma of
       the calibrated alpha is 32.4%, with 4 seeds past code 31 and 17 outside 3%. The reading follows the
       transconductor's swing and the pulses its gm, and both the gm reference's 36% and a prop clamp whose
       one-fin threshold device sits near the held swing for some seeds part them. Three pump resizes halved the
       bit weights' spread at best (4.55% to 2.39%) and none is taken. Finer pump codes give 33.0 to 33.1%, so
       the gm reference (bias) and the clamp (prop) come first.
     - alpha_calibrated_mismatch (gm_mc at tt, files of commit e977054), with the attempts in the datasheet's
       section Mismatch of the proportional gain; the logic-bench cases at half and twice the gain are not built
       here.
   * - J5
     - The whole loop held in reset at the chain's presets ran 0.37% slow of the oscillator chain at tt (3.985
       against 4.000 GHz, 71 fine codes), and the benches hid it by aiming again from a held run of the loop.
     - moderate
     - Two causes, one in each deck. The chain's 1 GOhm node shunts pulled the filtered DAC gate line 0.25 mV
       low, and are 1 TOhm (10 GOhm below 0 C, where 1 TOhm has no operating point). The loop's ``uic`` start
       then kicked the same line 0.16 mV high at tt, 0.12 mV at slow and 0.24 mV at fast, which the 25 us filter
       keeps. The loop now starts from the chain's operating point at its codes with the line held for the
       first 2 ns. The held runs are gone from the lock and loop benches and the settling run.
     - The freerun case bench at every corner (``make cases``), ``signoff sim`` at commit bd286db: the held
       loop -0.011%, +0.004% and +0.008% from the chain's prediction at tt, slow and fast. The lock bench at tt
       (commit a861579) met its four rows from the chain's presets alone.
   * - J6
     - ring_mc's 42 transients took 28 to 106 s of CPU each under a full CI and its 20-minute time-out ended it
       at seed 19, so the quadrature row had no figure and CI stayed green.
     - moderate
     - Each point settles and is read over a little more than four ck0 cycles (1.2 + 1.1 ns and 2.2 + 1.75 ns
       against 1.6 + 1.8 and 2.8 + 1.8 ns), 21% fewer steps. The bench keeps two transients at once and its
       time-out of 20 minutes.
     - ``signoff sim`` of ring_mc at commit 426325d, tt: 2.58 ps worst (2.65 ps with the longer runs at commit
       9b43fdf), nominal 0.21 and 0.22 ps, 817 s of CPU and 70,911 steps. Not yet seen in a clean-clone CI.
   * - J7
     - CI ran within 12 minutes of its 120-minute limit on a slower machine, its critical path the loop bench at
       fast: presets 234 s, pulses 291 s, detector 86 s, held run 533 s and transistor run 2,836 s of CPU.
     - serious
     - The held run is gone. The detector runs beside the preset search and the pulses beside the transistor
       run, so the main line is the preset search, one operating point and the transistor run. A split of the
       transistor run is not taken, since the monitor's reading shows at 105.6 ns of the 116 ns run, so no part
       would be shorter. The transistor run stays at 1 ps at fast, where 2 ps stalls at 0.41 ns.
     - ``signoff sim`` of the loop bench at fast, commit bd286db: presets 265 s, start 4 s and transistor run
       2,372 s on the main line (4,068 s of CPU in all, 50.7 min of wall time at a load average near 20); at tt,
       commit 426325d, 2,377 s and 24.2 min with the transistor run at 1,300 s. A clean-clone CI has not been run
       on these benches.
   * - J8
     - A search from a running loop raised bias_fast onto faded slices, the DAC current collapsed during the
       first count, and 16 to 12 ended in cal_fail.
     - serious
     - The search first waits the bias wait.
     - search_from_lock (bias_rise, every corner).
