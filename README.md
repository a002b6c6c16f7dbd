# RIDAL

RIDAL is a clock IP for the memory controller of a DRAM interface: a hybrid PLL on the ASAP7 FinFET kit at
0.7 V (5% either way), -40 to 125 °C. It multiplies a 250 MHz reference by an integer N from 10 to 16 and
delivers eight phases, 45° apart, at 2.5 to 4.0 GHz for the CK and quarter-cycle strobe paths. This is a
pre-layout design on predictive models: the circuits are hand-written SPICE simulated in ngspice, the logic is
SystemVerilog, and the measurements are Python.

The loop filter F(z) = Kprop + Kint/(z-1) is split in two. A tri-state PFD and a charge pump into a resistor form
the analog proportional path. A sense-amplifier bang-bang detector and a digital accumulator form the integral
path, which drives a fine current DAC beside a coarse band DAC. The ring oscillator takes the sum of the band,
fine and proportional currents.

```
ref ──► refbuf ──┬──────────────► pfd ──up/dn──► pump ──► prop (R, Cp, gm) ──── i_prop ──┐
                 │                 ▲                ▲ icp, cp_en                          │
                 │                 │ fb             │                                     ▼
                 │   fb ──► bbpd ──┴── bb ──► ctrl ─┼── fine ──► dac_fine ──── i_fine ──► ring ──► cml2cmos ×8 ──► ck[7:0]
                 │                        ▲  │      └── band ──► dac_band ──── i_band ──►  ▲            │
                 └──── ref ───────────────┘  │                                            │ bias       │
                                             │ p, s                                                    │
             fb ◄── counter ◄── prescaler ◄──┴─────────────────────────────── tap0 ◄── tapbuf ◄── ck0 ◄──┤
             clk_div8, state[3:0] ◄── div8 (Johnson) ◄────────────────────── tap4 ◄── tapbuf ◄── ck4 ◄──┘
```

Every phase drives one tap buffer, so the eight phases carry equal loads and the dividers hang behind the taps
of ck0 and ck4. Bias, pump, prop, both DACs, the ring, its buffers and the taps form one level, `oscillator`, which
the loop and every bench that gives the loop a code or a gain run alike.

## Results

Figures from schematic simulation (no layout exists). Each names its bench and corner; the bench tables of the
datasheet give every figure with its CPU time. `signoff/pending` lists every row not met or not built yet.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Lowest frequency of the band set | at most 2.5 GHz | 1.70 tt, 1.66 slow, 1.80 fast GHz | osc bench |
| Highest frequency of the band set | at least 4.0 GHz | 5.21 tt, 4.51 slow, 6.07 fast GHz | osc bench |
| Least band overlap over 2.5 to 4.0 GHz | at least 10% | 54.5 tt, 57.8 slow, 54.3 fast % | osc bench |
| The same three, every wire load doubled | as above | 1.65 to 1.79 GHz, 4.48 to 6.04 GHz, at least 54.3% | osc bench, wire = 2 |
| Band set's ends at the crossings of temperature and passives, ss and ff | at most 2.5 GHz, at least 4.0 GHz | at most 2.24 GHz, at least 4.51 GHz | band_ends bench |
| DAC current per fin against typical, at every corner and crossing (the project's own rows) | 0.75 to 1.45 | 0.85 to 1.25 at the corners, 0.80 to 1.33 at the crossings | band_ends bench |
| Oscillator's drift at the codes nearest 4.0 GHz, -40 to 125 C (the project's own row) | at most 1.5 MHz/K | 0.45 tt, 0.72 slow, 1.08 fast MHz/K | drift bench |
| DAC gate line at the end of the bias wait, and its step as the bypass opens, R and C at 0.8 and 1.2 (the project's own rows) | at most 0.03%, at most 1 fine code | at most 0.0028%, at most 0.24 code | bias_start bench |
| Largest deviation of the eight phases from equal spacing (the project's own row) | at most 0.5 ps | 0.10 tt, 0.10 slow, 0.07 fast ps, at most 0.11 with wire doubled | osc bench |
| Lock of the whole transistor loop, peak-to-peak over the last 32 of 49 cycles | at most 10 ps | 7.53 ps from an 84.5 ps start | lock bench, tt |
| Mean error over the last 16 cycles of the same run (the project's own row) | -15 to 15 ps | -1.46 ps | lock bench, tt |
| Detector signs of both polarities over those 16 cycles, the fewer (the project's own row) | at least 1 | 4 (12 late, 4 early) | lock bench, tt |
| Power of the analog blocks | at most 13 mW | 1.212 mW, last 32 cycles of the same run | lock bench, tt |
| Settling run at every corner, behavioural ring and dividers fitted at the corner, peak-to-peak over the last 32 cycles | at most 10 ps | 7.42 tt, 6.60 slow, 8.54 fast ps | loop bench |
| Detector signs of both polarities at the end of the settling run, the fewer (the project's own row) | at least 1 | 5 tt, 4 slow, 2 fast | loop bench |
| Ring cycles per feedback period against N, transistor run | 0 | 0 at every corner | loop bench |
| Both paths correct a 50 ps step the right way, transistor run | 1 | 1 at every corner | loop bench |
| Reference spur before the step, transistor run | at most -32 dBc | -59.9 tt, -57.3 slow, -63.3 fast dBc | loop bench |
| Model against the transistor run on the 50 ps step | at most 20% | 3.49 tt, 1.73 slow, 1.84 fast % | loop bench |
| Monitor reading with a 16-cycle window against 2N, transistor run with the logic co-simulated | at most 1 count | 0 tt (32 read, slow and fast not run yet) | loop bench, tt |
| Tracking of Kp*Icp*R against the fine DAC gain (the project's own row) | within 8% | 0 tt, -7.50 slow, +5.86 fast % | tracking bench |
| Sigma of gm*R, and of gm*R times the pump unit over the fine unit, threshold mismatch over 20 seeds at tt (the project's own rows) | at most 4% | 36.0%, 38.4% (missed) | gm_mc bench |
| Quadrature spacing error before trim, worst over 20 threshold-mismatch seeds at the codes nearest 4.0 and 2.5 GHz (stretch) | at most 4 ps | 2.65 ps, 0.15 ps with nominal devices, sigma 1.06 ps | ring_mc bench, tt |
| Up and down mismatch of the pump, worst code (the project's own row) | at most 5% | 1.16 tt, 3.07 slow, 1.05 fast % | pfd_pump bench |
| Feedback periods with a wrong N, P and S launched from fb (the project's own row) | 0 | 0 at every corner | divider bench |
| Pole of the proportional node, at wire = 1 and 2 (the project's own rows) | at least 60 MHz | 142.1 tt, 98.5 slow, 217.7 fast MHz, at least 98.1 with wire doubled | prop bench |
| vpref's move as a share of vp's, worse of 1 and 100 MHz (the project's own row) | at most 5% | 0.36 tt, 0.96 slow, 0.22 fast % | vpref bench |
| Monitor reference, mean of twenty 256-cycle windows at 10.2 | 326.3 to 326.5 | 326.4 | monitor_ref bench |
| Cold start to lock, band search and calibration included, worst ratio | at most 5 us | 3.99 tt, 4.02 slow, 3.97 fast us | model bench |
| Relock after a one-step ratio change, worst of the pairs and the walks 10 to 16 and 16 to 10 | at most 1 us | 0.899 tt, 0.982 slow, 0.888 fast us | model bench |
| Lowest and highest jitter-transfer bandwidth after calibration, worst over both sigmas and their halves | 5 to 12 MHz | 8.13 to 9.56 tt, 7.29 to 9.35 slow, 8.22 to 10.24 fast MHz | model bench |
| Largest jitter-transfer peaking, the same | at most 1.5 dB | 0.85 tt, 1.10 slow, 0.87 fast dB | model bench |
| The three jitter-transfer rows, every wire load doubled | as above | 7.23 to 10.06 MHz, at most 0.95 dB | model bench, wire = 2 |
| Random jitter, 100 kHz to 125 MHz, estimate, worst ratio | at most 5 ps (stretch 4 ps) | 5.81 tt, 6.06 slow, 5.55 fast ps (missed) | model bench |
| Failed checks of the logic bench closed around the model | 0 | 0, and 2 listed misses (a pump code two under a fresh calibration's in the low gain set's walks) | logic bench |
| Unknown outputs after reset | 0 | 0 | logic bench (Icarus) |

The model bench's rows are from `signoff sim` of that bench at commit f8b6e99 at each corner, whose ring
kicks land on the ring's own crossings, the gm_mc bench's from `signoff sim` at commit 08cb8ff, the ring_mc
bench's from `signoff sim` at commit 9b43fdf, and the monitor row from `signoff sim` of the loop bench at commit
02130b9 at tt. Every other figure above is from the spec stage of the clean-clone CI
run of commit 791fc72, whose own verdict failed
only on two pending rows that it met (settle_signs and lock_sign, now off the list) and on two planted faults
that shared a patch without a name of their own (now named). The lock and loop benches find their presets with
the chain, then read the whole loop held in reset at those codes and aim the fine code again from that reading,
because the held loop runs 0.18 to 0.71% below the chain with the ring at twice its current. The lock bench
places its reference 100 ps ahead of fb and releases the loop in geared acquisition with the whole logic
co-simulated. Its error decays by 0.803 a cycle, and its last 16 cycles sit at the detector's zero with signs of
both polarities.

The logic calibrates the loop by itself: it searches the band on ring-cycle counts, measures the fine DAC's gain
and sets the pump code and tracking step from it, acquires phase with a geared integral step, judges lock at the
detector's zero and relocks after a one-step ratio change. The z-domain model bench measures every gain it needs
at each corner and runs the logic in Icarus under cocotb against an event-level plant at those gains. The loop
bench stands in for the whole transistor loop at every corner: a settling run with a behavioural ring and
dividers fitted at the corner, and a transistor run started at the detector's zero that takes a 50 ps phase
step, beside the model.

The frequency monitor in `ctrl` counts clk_div8 rising edges over abutting windows of 16·2^m reference cycles.
It reuses the count that the reference domain captures every four reference cycles, so a reading counts the
whole div8 cycles begun between two captures. The first window opens on the first capture after reset, and the
monitor runs in every mode of the sequencer. Each reading is held until the next window closes and shows three to
five logic periods after its last capture. Both outputs read 0 from the asynchronous reset until the first window
closes.

| Port | Direction | Function |
|---|---|---|
| mon_win[2:0] | in | window of 16·2^m reference cycles, taken as each window opens. Codes 5 to 7 read as 4, which keeps a ring below 8 GHz from wrapping the reading |
| mon_min[9:0], mon_max[9:0] | in | limits, taken as each window closes |
| mon_count[9:0] | out | clk_div8 edges in the last window closed |
| mon_flag | out | high while the held reading lies outside [mon_min, mon_max] |

The cocotb test `tests/logic/test_monitor_rtl.py` reads every window code against the monitor's Python reference
at ring frequencies from 6.64 to 24.3 times the reference, with reset released at eight points of the reference
and capture cycles. The loop bench reads one 16-cycle window of the transistor run through the co-simulated
logic.

Every ring current now comes from a DAC reference summed from a PTAT share and a Vgs/R share, so the band set
covers 2.5 to 4.0 GHz at every crossing of temperature and passives and the ring drifts at most 1.08 MHz/K. The
DAC gate line is filtered at 6.4 kHz, with a timed bypass and slices for the cold start. Random jitter still
misses: most of what is left is the gm reference's core, which reaches the ring through vpref. Tracking misses at
two of the four crossings of `make crossings` (-12.7% and +11.6%). The flow of the logic, the mismatch bench and
the gm reference's mismatch sizing are not built yet; `signoff/pending` lists these and every other open item.

The datasheet has the blocks, ports, logic, corners, block figures, the model and logic benches and the cost of
the benches.

## Using the project

You need the tools of this machine where they lie: ngspice 45 with the BSIM-CMG OSDI model, Icarus Verilog 13,
Yosys with `read_slang`, and the ASAP7 kit under `$PDK_ROOT`. Python packages are in `requirements.txt`. Every
package named by the specification is served (numpy, scipy, control, cocotb, pytest), with matplotlib for the
plots.

| Command | What it runs |
|---|---|
| `make` | the whole transistor loop at typical (the `lock` bench), then the plots |
| `make test` | the logic compiled and synthesised from source, then the Python and cocotb tests beside `signoff run` |
| `make rtl` | the logic through Icarus and Yosys only |
| `make cases` | recorded whole-loop runs too long for CI (`signoff/cases.toml`): the loop held in reset against the oscillator chain, and the loop at tt with fb 3 ns late |
| `make crossings` | each block's shortest bench at the corner crossings (`signoff/crossings.toml`), outside CI, about two hours on 2 cores beside other runs |
| `make plots` | the tuning curves and lock transient from the newest bench runs; `scripts/plots.py phase_noise:CORNER` draws the phase noise by source |
| `.ci/run` | installs the packages, then `make test`, then prints `signoff/pending` and its own wall time |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the
project's benches at the typical, slow and fast corners and holds each figure to the specification's limits,
which are copied unchanged into `signoff/ridal.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of unmet figures
and of parts not built yet.

While designing, run one bench at one corner, for example
`signoff sim signoff/ridal.toml osc --corner slow`.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, the oscillator level `oscillator.sp` and the top level `pll.sp` |
| `rtl/` | the logic (`ctrl` and its modules) |
| `benches/` | the signoff command benches |
| `ridal/` | the ngspice runner, measurements, oscillator helpers, the monitor reference, the co-simulation glue, the z-domain model (`model.py`), the event-level plant (`plant.py`) and the closed loop of the logic around it (`closed.py`) |
| `tests/` | pytest and cocotb tests; `tests/cases/` holds inputs written here, `tests/fixtures/` files from elsewhere |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
