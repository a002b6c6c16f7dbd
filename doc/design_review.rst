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
     - Model cold start and relock over 200 window phases and band offsets at every corner and ratio, and a
       logic-bench case with the first band off by one. Not built yet (pending: model, logic).
   * - R2
     - The tracking step moves the ring about 12 kHz a sign, so a 27 MHz hand-over error takes about 14 us to remove.
     - serious
     - Calibration sets the fine code directly, and the integral step is geared: large at hand-over, halved at
       each reversal of the summed sign, back to the tracking step before lock is judged.
     - Model cold lock and relock from both extremes of the hand-over error at N = 10 fast and N = 16 slow. Not built
       yet (pending: model).
   * - R3
     - With alpha = 0.2 a sign repeats with probability 0.8, so a rule on runs of equal signs drops lock in normal
       operation and sets the sticky loss of lock.
     - serious
     - Lock needs four 16-cycle counts within 1 of 2N and the sum of the last 256 signs within 128. Loss of lock
       needs a count off by 2 twice, the sum past 224 twice, or the fine code within 16 codes of a rail.
     - Model, 1 ms of lock with and without noise at each corner and ratio, and a pinned fine DAC that must set loss
       of lock within 2 us. Not built yet (pending: model, logic).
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
     - The tracking bench reports the tracking error at each corner (built); the model sweeps it with the window
       phase (not built yet, pending: model).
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
     - cocotb cases that drive the accumulator into both rails (``tests/logic``). Built for the accumulator; the
       monitor's window limit waits for the monitor logic.
   * - R8
     - The ratio and P, S cross clock domains as words, so a step from 15 to 16 can be read as 31 or 0, and a
       mixed code can load S = 0.
     - moderate
     - The ratio is taken once stable for four logic cycles and inside 10 to 16. The counter copies P and S from a
       shadow register at reload, and no code stops it.
     - Divider bench sweeping the P, S update across the reload (built); a logic-bench case with skewed ratio
       bits (not built yet, pending: logic).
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
       figures are from the run's saved waves through the corrected analysis, and the corrected bench has not been
       run end to end. Slow and fast have no such run.
   * - R10
     - A ref edge between the wrap of the Johnson state and the update of the Gray count captures the new state with
       the old count, so about 5% of counts read eight ring cycles low.
     - serious
     - A second copy of the Gray count is kept on the falling edge of clk_div8, and the captured Johnson state
       selects the settled copy.
     - Not built yet: the count capture is part of the monitor and band-search logic (pending: logic). A logic
       simulation with clock-tree delay and a swept ref phase must cover it.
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
       that the integral path has barely begun to remove. The transistor run started in lock is not built yet
       (pending: loop).
   * - R12
     - After a ratio step lock is either later than 1 us, when the sign history is cleared, or can be set before
       phase lock, when it is kept, because a wrong fine code leaves about 83 ps of phase error with the right mean
       frequency.
     - moderate
     - After acquisition the history is cleared and lock needs 64 new signs within 32 alongside the four count
       windows. Relock and cold-lock times end when lock is high and the phase has settled.
     - Not built yet: the lock detector and the model (pending: logic, model).
