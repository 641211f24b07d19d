# Biar

Biar is the clock PLL of a DDR memory PHY on IHP SG13G2 at 1.2 V. It multiplies a 25 MHz reference
by N = 16 to 24 into a four-stage pseudo-differential ring oscillator and buffers the ring's eight
nodes into eight phases 45 degrees apart, from 400 to 600 MHz in 25 MHz steps. The ring runs from its
own supply behind a header transistor, and a compensation branch set by a 5-bit code cancels the ring's
supply sensitivity, whose size and sign change with band, frequency and temperature. A SAR calibration
sets that code while the loop is locked, by stepping the ring supply through the header and reading the
sign of the control voltage's change with a latched comparator. Every analog block is a hand-written
SPICE subcircuit on sg13_lv devices, rppd resistors and cap_cmim capacitors.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► RING (band, code, header) ──► 8 nodes ──► PHBUF x8 ──► ph[7:0]
          ▲              │ unity-gain buffer ──► vbuf ──► COMPARATOR ──► comp_out ──► logic     │
          │              └── vforce (band search)                                             │
          └──────── fb ◄── DIVIDER (2/3 chain, N = 16..24) ◄── divider buffer ◄───────────────┘
 BIAS (beta multiplier) feeds CP, RING and COMPARATOR.       LOGIC (25 MHz, ref domain) sets every code.
```

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors, no
layout yet) or the model. A row that is not met or not built yet stands in `signoff/pending` with its
reason. The tuning figures are the worst over both temperature ends of each corner.

| Row | Limit | Worst figure | Source | Run |
|---|---|---|---|---|
| Lock error at 600 MHz, typical | 100 ps or less | 51.7 ps (settled within 100 ps 240 ns after the first edge) | schematic, whole loop | `signoff sim signoff/biar.toml loop --corner typ` |
| Power at 600 MHz, typical | 28 mW or less | 4.18 mW (3.89 mW slow, 4.84 mW fast) | schematic, whole loop | the same run, and the CI run for slow and fast |
| Range, lowest frequency | 400 MHz or less | 331 MHz (typ, 125 C), 275 MHz (slow, 125 C), 390 MHz (fast, 125 C) | schematic, ring with its loads | `signoff sim signoff/biar.toml tuning` at each corner |
| Range, highest frequency | 600 MHz or more | 702 MHz (typ, -40 C), 871 MHz (fast, -40 C), **545 MHz (slow, -40 C), not met** | schematic | the same runs |
| Band overlap | 3% or more | 37.6% (typ), 30.7% (slow), 44.5% (fast) | schematic | the same runs |
| Lock error at 600 MHz, every corner | 100 ps or less | 51.7 ps (typ), 35.2 ps (slow), 30.4 ps (fast) | schematic, whole loop | `.ci/run` on a clean clone (`signoff run signoff/biar.toml`), 2026-12-20 |
| Supply sensitivity, 400 and 600 MHz | 0.15 or less | not built yet | | |
| Deterministic and random jitter | 50 ps pp, 15 ps rms | not built yet | model | |
| Phase spacing and duty | 4 degrees, 50 +/- 3% | not built yet | | |
| Temperature ramps and lock time | no slip, 100 us | not built yet | model | |
| Model agreement | 20% | not built yet | model against schematic | |
| Control logic, reset test and flow | | not built yet | | |

The lock transient at the typical corner (the run above):

![lock transient](doc/lock_typ.png)

The tuning curves at the typical corner, both temperature ends (`make tuning`):

![tuning curves](doc/tuning_typ.png)


## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Python 3 with its venv
module, and `signoff`, the sign-off command installed on the design machines. `make venv` creates
`build/venv` and installs numpy, pytest and matplotlib into it from PyPI. Every target below makes it
first and puts it at the front of `PATH`, so the bench scripts that `signoff` starts use it too.
`signoff` judges every figure against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the loop bench at the typical corner and draws `build/plots/lock_typ.png` |
| `make tuning` | runs the tuning bench at the typical corner and draws `build/plots/tuning_typ.png` |
| `make plots` | runs both and copies the two plots over the committed ones in `doc/` |
| `make loop-long` | runs the whole transistor loop in one run of 1.6 us at the typical corner |
| `make test` | the CI check: `signoff run` on every configuration in `signoff/` except the locked limits, the pytest tests, then `signoff/pending` |
| `.ci/run` | installs make and the venv module with apt-get where they are missing, runs `make test` and prints its own run time |

`make sim` takes about 15 minutes of CPU. The loop bench writes its per-edge log to
`build/signoff/biar.sim.loop/spec/loop/typ/loop_edges.csv`, with one row for each reference edge of
the settling run and of the transistor run, and the model's error beside each transistor edge. The
decks, wave tables and ngspice logs of every run are in the same folder. `signoff sim` exits 1 when a
row printed no figure, so `make sim` draws the plot whenever the bench wrote its per-edge log and
passes the exit code on afterwards. The plot's title names the corner and N of the run.

`make loop-long` writes its per-edge log to
`build/signoff/loop_long.sim.loop_long/spec/loop_long/typ/long_edges.csv`. Its figures are printed
under names that no row judges.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| vdd, vss | supply | 1 | 1.2 V and ground |
| ref | in | 1 | 25 MHz reference, also the logic clock |
| ph | out | 8 | phases 0 to 315 degrees, each able to drive a sg13g2_buf_8 and 100 fF of wire |
| fb | out | 1 | divided clock, to the logic's lock detector |
| band | in | 4 | band bank, 0 is the fastest band |
| code | in | 5 | compensation, code[4] the sign and code[3:0] the weight |
| trial | in | 1 | half-weight leg during a SAR decision, against the sign of code[4] |
| cal_step | in | 1 | steps the ring supply down by 45 to 60 mV |
| p | in | 4 | P = N - 16 |
| icp | in | 2 | pump current 35, 50, 65 or 80 uA |
| vforce | in | 1 | holds vctrl at 0.55 V for the band search, with the pump off |
| az, latch | in | 1 each | comparator auto-zero and decision |
| comp_out | out | 1 | 1 when vctrl rose since auto-zero |
| pd | in | 1 | power-down: header off, stage 1 held differentially |
| bypass | in | 1 | routes ref to every phase output |

The control logic that drives these ports is not built yet. Its behaviour is described in
`doc/control_logic.rst`.

## Settings

| Output | N | p[3:0] |
|---|---|---|
| 400 MHz | 16 | 0000 |
| 425 MHz | 17 | 0001 |
| 450 MHz | 18 | 0010 |
| 475 MHz | 19 | 0011 |
| 500 MHz | 20 | 0100 |
| 525 MHz | 21 | 0101 |
| 550 MHz | 22 | 0110 |
| 575 MHz | 23 | 0111 |
| 600 MHz | 24 | 1000 |

The pump trim icp = 01 (50 uA) is nominal. The band is found by the band search at each corner and
temperature. The bands and their ranges at each corner are printed by the tuning bench.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file, and the analog top `biar_core.spice` |
| `benches/` | block testbenches (plain ngspice decks), the loop and tuning bench scripts, the behavioural loop |
| `biar/` | measurement and deck code used by the bench scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | design review, control logic description, bring-up notes and one note for each design failure |

## Simulation cost

The analog top holds 1562 transistors, which are 1000 device instances in ngspice because `m` copies
are one instance. A whole transistor run of the loop long enough to settle would take hours, so the
loop bench takes the two-run form of the specification, described in the loop bring-up notes. Its
CPU time at the typical corner, in `signoff sim signoff/biar.toml loop --corner typ` on the shared
eight-core machine at a load average of about 9, was as follows.

| Run | CPU |
|---|---|
| ring fit, two transients of 71 and 81 ns | 257 s |
| pump currents, two operating points | 7 s |
| settling run, 3.2 us with the phase-domain ring | 179 s |
| three probes of the whole loop to its first fb edge | 413 s |
| whole loop, ten reference cycles (433 ns) at 51 time steps a ring cycle | 942 s |
| model | 1 s |
| total | 1799 s |

The ten-cycle run costs about 70 us of CPU for each device instance and time step, against 34 us
measured for the first-cut loop on a lighter load. The total is 30 minutes against the plan's 15
minutes a corner. The load on the machine accounts for part of it, and the three probes, which cancel
the charge that the ring's start couples onto vctrl, for 7 minutes. At the slow corner the settling
run needs 6.4 us, which adds about 6 minutes.

The single whole-loop run of 1.6 us (`make loop-long`) took 25 to 39 CPU-minutes a corner on the
first-cut blocks.
