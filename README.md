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
| Lowest frequency of the band set | at most 2.5 GHz | 2.05 tt, 2.26 slow, 1.91 fast GHz | osc bench |
| Highest frequency of the band set | at least 4.0 GHz | 4.58 tt, 4.54 slow, 4.65 fast GHz | osc bench |
| Least band overlap over 2.5 to 4.0 GHz | at least 10% | 51.8 tt, 55.7 slow, 52.7 fast % | osc bench |
| Lowest frequency of the band set at the crossings of -40 and 125 °C with R ±20%, ss and ff | at most 2.5 GHz | 1.41 to 3.00 slow, 1.27 to 3.13 fast GHz (missed) | band_ends bench |
| Highest frequency of the band set at the same crossings | at least 4.0 GHz | 3.50 to 5.45 slow, 3.28 to 6.13 fast GHz (missed) | band_ends bench |
| DAC current per fin against typical, at the corners (the project's own row) | 0.75 to 1.45 | 1.000 tt, 1.084 slow, 1.021 fast | band_ends bench |
| The same at the crossings (the project's own row) | 0.75 to 1.45 | 0.617 to 1.691 slow, 0.606 to 1.856 fast (missed) | band_ends bench |
| Oscillator drift at the codes nearest 4.0 GHz, -40 to 125 °C (the project's own row) | at most 1.5 MHz/K | 9.02 tt, 7.47 slow, 10.39 fast MHz/K (missed) | drift bench |
| The same three, every wire load doubled | as above | 1.89 to 2.23 GHz, 4.48 to 4.60 GHz, at least 51.9% | osc bench, wire = 2 |
| Largest deviation of the eight phases from equal spacing (the project's own row) | at most 0.5 ps | 0.09 tt, 0.10 slow, 0.07 fast ps, at most 0.12 with wire doubled | osc bench |
| Lock of the whole transistor loop, peak-to-peak over the last 32 of 49 cycles | at most 10 ps | 8.11 ps from an 87 ps start | lock bench, tt |
| Mean error over the last 16 cycles of the same run (the project's own row) | -15 to 15 ps | -1.56 ps | lock bench, tt |
| Detector signs of both polarities over those 16 cycles, the fewer (the project's own row) | at least 1 | 4 (12 late, 4 early) | lock bench, tt |
| Power of the analog blocks | at most 13 mW | 0.651 mW, last 32 cycles of the same run | lock bench, tt |
| Settling run at every corner, behavioural ring and dividers fitted at the corner, peak-to-peak over the last 32 cycles | at most 10 ps | 4.53 tt, 8.31 slow, 9.60 fast ps | loop bench |
| Detector signs of both polarities at the end of the settling run, the fewer (the project's own row) | at least 1 | 0 tt (missed), 2 slow, 4 fast | loop bench |
| Ring cycles per feedback period against N, transistor run | 0 | 0 at every corner | loop bench |
| Both paths correct a 50 ps step the right way, transistor run | 1 | 1 tt, 1 slow, 0 fast (missed) | loop bench |
| Reference spur before the step, transistor run | at most -32 dBc | -53.8 tt, -58.5 slow, -51.2 fast dBc | loop bench |
| Model against the transistor run on the 50 ps step | at most 20% | 2.56 tt, 5.62 slow, 2.02 fast % | loop bench |
| Tracking of Kp*Icp*R against the fine DAC gain (the project's own row) | within 8% | 0 tt, -3.36 slow, +1.57 fast % | tracking bench |
| Up and down mismatch of the pump, worst code (the project's own row) | at most 5% | 1.32 tt, 2.25 slow, 0.88 fast % | pfd_pump bench |
| Feedback periods with a wrong N, P and S launched from fb (the project's own row) | 0 | 0 at every corner | divider bench |
| Pole of the proportional node, at wire = 1 and 2 (the project's own rows) | at least 60 MHz | 144.9 tt, 99.5 slow, 223.7 fast MHz, at least 98.9 with wire doubled | prop bench |
| vpref's move as a share of vp's, worse of 1 and 100 MHz (the project's own row) | at most 5% | 0.36 tt, 0.96 slow, 0.22 fast % | vpref bench |
| Monitor reference, mean of twenty 256-cycle windows at 10.2 | 326.3 to 326.5 | 326.4 | monitor_ref bench |
| Cold start to lock, band search and calibration included, worst ratio | at most 5 us | 3.81 tt, 3.82 slow, 3.82 fast us | model bench |
| Relock after a one-step ratio change, worst of the pairs and the walks 10 to 16 and 16 to 10 | at most 1 us | 0.940 tt, 0.909 slow, 0.949 fast us | model bench |
| Lowest and highest jitter-transfer bandwidth after calibration, worst over both sigmas and their halves | 5 to 12 MHz | 7.77 to 9.78 tt, 7.12 to 9.05 slow, 8.88 to 10.26 fast MHz | model bench |
| Largest jitter-transfer peaking, the same | at most 1.5 dB | 0.88 tt, 1.22 slow, 0.77 fast dB | model bench |
| The three jitter-transfer rows, every wire load doubled | as above | 7.00 to 10.48 MHz, at most 1.20 dB | model bench, wire = 2 |
| Random jitter, 100 kHz to 125 MHz, estimate, worst ratio | at most 5 ps (stretch 4 ps) | 26.9 tt, 22.3 slow, 28.7 fast ps (missed) | model bench |
| Failed checks of the logic bench closed around the model | 0 | 0 in 67 cases, and 1 listed miss (a relock of 1.043 us) | logic bench |
| Unknown outputs after reset | 0 | 0 | logic bench (Icarus) |

The range rows are from the osc bench at commit 96f3f12, the lock rows from the lock bench at tt at commit
51e6d1d, the model rows from the model bench at commit ee09045 (tt) and ef977f7 (slow and fast), the loop rows
from the loop bench at commit d1988f6, the band_ends and drift rows from commit 84a686d, the tracking and vpref rows from commit 96f3f12, the pole rows from commit f7bdaed, the pump row from commit e340cf2, the divider row from
commit ba2fc4a and the logic rows from the logic bench at commit ba2fc4a, each run with `signoff sim`. The lock
bench finds its presets with the chain alone, within 2 MHz of the target, places its reference 100 ps ahead of fb,
and releases the loop in geared acquisition with the whole logic co-simulated. Its error decays by 0.814 a cycle,
an alpha of 0.186 against 0.183 set from the block figures, and its last 16 cycles sit at the detector's zero with
signs of both polarities.

The logic calibrates the loop by itself: it searches the band on ring-cycle counts, measures the fine DAC's gain
and sets the pump code and tracking step from it, acquires phase with a geared integral step, judges lock at the
detector's zero and relocks after a one-step ratio change. The transconductor's gm times R tracks the fine gain
within 4% over the three corners, so one calibration constant puts alpha within 0.16 to 0.20 everywhere. The
z-domain model bench measures every gain it needs at each corner and runs the logic in Icarus under cocotb
against an event-level plant at those gains. The loop bench stands in for the whole transistor loop at every
corner: a settling run with a behavioural ring and dividers fitted at the corner, and a transistor run started
near lock that takes a 50 ps phase step, beside the model.

Random jitter misses by far: the bias core's noise reaches the ring current through the DAC mirrors unfiltered.
The DAC reference follows T/R, so at the crossings of temperature and passives the band set leaves 2.5 to 4.0 GHz
and the locked ring drifts 7.5 to 10.4 MHz/K. A first build of a quiet, temperature-flat reference met the
crossing rows and brought the jitter estimate to about 6 ps, but it regressed the loop and is not in this release;
the design failures describe it. The frequency monitor, the flow of the logic and the mismatch bench are not built yet;
`signoff/pending` lists these and every other open item.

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
| `make crossings` | each block's shortest bench at the corner crossings (`signoff/crossings.toml`), outside CI, about an hour on 2 cores |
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
