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
| Lowest frequency of the band set | at most 2.5 GHz | 2.06 tt, 2.21 slow, 1.95 fast GHz | osc bench |
| Highest frequency of the band set | at least 4.0 GHz | 4.58 tt, 4.49 slow, 4.67 fast GHz | osc bench |
| Least band overlap over 2.5 to 4.0 GHz | at least 10% | 52.3 tt, 55.9 slow, 52.3 fast % | osc bench |
| The same three, every wire load doubled | as above | 1.93 to 2.19 GHz, 4.44 to 4.62 GHz, at least 52.0% | osc bench, wire = 2 |
| Largest deviation of the eight phases from equal spacing (the project's own row) | at most 0.5 ps | 0.09 tt, 0.11 slow, 0.06 fast ps, at most 0.12 with wire doubled | osc bench |
| Lock of the whole transistor loop, peak-to-peak over the last 32 of 49 cycles | at most 10 ps | 6.01 ps from an 86 ps start | lock bench, tt |
| Mean error over the last 16 cycles of the same run (the project's own row) | -15 to 15 ps | -2.61 ps | lock bench, tt |
| Detector signs of both polarities over those 16 cycles, the fewer (the project's own row) | at least 1 | 7 (7 late, 9 early) | lock bench, tt |
| vpref's move as a share of vp's, worse of 1 and 100 MHz (the project's own row) | at most 5% | 1.32 tt, 2.39 slow, 0.78 fast % | vpref bench |
| Power of the analog blocks | at most 13 mW | 0.645 mW, last 32 cycles of the same run | lock bench, tt |
| Monitor reference, mean of twenty 256-cycle windows at 10.2 | 326.3 to 326.5 | 326.4 | monitor_ref bench |
| Cold start to lock, band search and calibration included, worst ratio | at most 5 us | 3.85 tt, 3.99 slow, 3.82 fast us | model bench |
| Relock after a one-step ratio change, worst of the pairs and the walks 10 to 16 and 16 to 10 | at most 1 us | 0.875 tt, 1.115 slow, 1.004 fast us (missed at slow and fast) | model bench |
| Lowest and highest jitter-transfer bandwidth after calibration, worse of sigma and sigma/2 | 5 to 12 MHz | 8.27 to 9.74 tt, 5.23 to 7.41 slow, 8.66 to 11.50 fast MHz | model bench |
| Largest jitter-transfer peaking, worse of sigma and sigma/2 | at most 1.5 dB | 0.87 tt, 1.89 slow (missed), 0.82 fast dB | model bench |
| The three jitter-transfer rows, every wire load doubled | as above | 5.35 to 11.88 MHz, at most 1.96 dB (missed at slow) | model bench, wire = 2 |
| Failed checks of the logic bench closed around the model | 0 | 0 in 67 cases, and 1 listed miss (a relock of 1.043 us) | logic bench |
| Unknown outputs after reset | 0 | 0 | logic bench (Icarus) |

The oscillator range rows are from the clean-clone CI run of commit 24b6d8a, with the osc bench run again at tt
(commit e50ff53) and fast (commit b89e684) against the stiff vpref, which moved no range figure by more than
0.02 GHz. The lock rows are from the lock bench at tt at commit 631cdbe, the model rows from the model bench at
commit 140b51d (tt and slow) and 28cfb50 (fast), the logic rows from the logic bench at commit 28cfb50 and the
vpref row from the vpref bench at commit f179e4b, each run with `signoff sim`. The lock bench finds its presets
with the chain alone, within 2 MHz of the target, places its reference 100 ps ahead of fb, and releases the loop in
geared acquisition with the whole logic co-simulated. Its error decays by 0.824 a cycle, an alpha of 0.176 against
0.181 from the model bench's pump pulses, and its last 16 cycles sit at the detector's zero with signs of both
polarities.

The logic calibrates the loop by itself: it searches the band on ring-cycle counts, measures the fine DAC's gain
and sets the pump code and tracking step from it, acquires phase with a geared integral step, judges lock at the
detector's zero and relocks after a one-step ratio change. The z-domain model bench measures every gain it needs
at each corner and runs the logic in Icarus under cocotb against an event-level plant at those gains. The slow
corner keeps the least margin: its alpha is 0.12 against 0.18 at tt, because Kp does not track the fine gain there
(`ridal:spec:tracking`), so the relock 16 to 15 takes 1.115 us and the peaking at sigma/2 reaches 1.89 dB there. The model bench does not estimate random jitter yet. The loop bench, the mismatch bench,
the flow and the frequency monitor are not built yet; `signoff/pending` lists them.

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
| `make plots` | the tuning curves and lock transient from the newest bench runs |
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
