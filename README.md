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
layout yet) or the model. The CI run is `.ci/run` on a clean clone of commit 5d0a94b
(`signoff run signoff/biar.toml`). A row that is not met or not built yet stands in `signoff/pending`
with its reason. The tuning figures are the worst over both temperature ends of each corner.

| Row | Limit | Worst figure | Source | Run |
|---|---|---|---|---|
| Range, lowest frequency | 400 MHz or less | 361.6 MHz (fast, 125 C); 295.9 typ, 252.6 slow | schematic, ring with its loads | CI run, tuning bench; fast: separate runs (below) |
| Range, highest frequency | 600 MHz or more | 694.1 MHz (slow, 125 C); 840.8 typ, 995.1 fast | schematic | as above |
| Band overlap | 3% or more | 47.1% (slow, -40 C) | schematic | as above |
| Supply sensitivity at 400 MHz | 0.15 or less | 0.040 (typ, code -5); 0.031 slow (code -12), 0.035 fast (code -2) | schematic, search on transistors | CI run, supply bench |
| Supply sensitivity at 600 MHz | 0.15 or less | 0.056 (slow, code -15); 0.005 typ (code -6), 0.030 fast (code -3), no cal_fail | schematic, search on transistors | CI run, supply bench |
| Deterministic jitter | 50 ps pp | **67.7 ps (slow), not met**; 36.6 ps typ, 24.7 ps fast | model | CI run, model bench |
| Random jitter | 15 ps rms | not built yet | model, estimate | |
| Power at 600 MHz, typical | 28 mW or less | 6.35 mW | schematic, whole loop | CI run, loop bench |
| Phase spacing | 4 degrees or less | 2.67 degrees (sample 11 of 20) | schematic, mismatch | CI run, phases bench |
| Duty cycle | 47 to 53% | 48.14 to 49.72% | schematic, mismatch | CI run, phases bench |
| Cycle slips and band changes in 60 C ramps | none | none at any corner | model | CI run, model bench |
| Recalibrations while locked in a ramp | 1 or more | 1 in every ramp | model | CI run, model bench |
| Lock time from reset | 100 us or less | 82.3 us (slow, N = 16 to 24); 74.7 us typ, 74.2 us fast | model with the control logic | CI run, model bench |
| Lock error at 600 MHz, typical | 100 ps or less | 1.47 ps | schematic, two-run loop | CI run, loop bench |
| Lock error at 600 MHz, every corner | 100 ps or less | 5.24 ps (fast); 1.47 ps typ, 2.16 ps slow, with exactly 24 ring cycles in every fb period | schematic, two-run loop | CI run, loop bench |
| Model agreement on a 1 ns phase step | 20% or less | 12.20% (slow); 8.27% typ, 12.01% fast | model against schematic | CI run, loop bench |
| Logic bench failures | 0 | 0 (27 cases) | control logic around the model | CI run, logic bench |
| Calibration failure flagged and locked | 1 | 1 | control logic around the model | CI run, logic bench |
| Outputs unknown after reset | 0 | 0 | control logic in Icarus | CI run, logic bench |
| Phase margin, R and C 10% off, reset trim (plan budget) | 48 degrees or more | 50.0 degrees (slow); 55.5 typ, 54.7 fast | model of the loop, schematic pump and filter | CI run, model bench |
| Bias current's supply sensitivity (plan budget, project row) | 0.01 or less | 0.0082 (fast, 125 C); 0.0074 slow, 0.0060 typ, pump and ring currents alike | schematic | CI run, bias testbench |
| Comparator noise (plan budget, project row) | 200 uV rms or less | 161 uV (fast, 125 C); 144 slow, 151 typ | schematic, .noise | CI run, comparator noise bench |
| OpenROAD flow of the logic | no violation, no negative slack | not built yet | | |

In the CI run the tuning bench's two runs at the fast corner were stopped by the bench's time-out of
20 minutes on the loaded machine, so the range rows printed no figure there. The configuration now
gives the bench 40 minutes. The fast figures above come from those two runs made again on commit
4d56db2 (`signoff sim signoff/biar.toml tuning --corner fast --at temp=-40` and `temp=125`, 841 s and
735 s of CPU), with the circuits of the CI run. CI was not run again on the change.

The loop bench at the typical corner in the CI run, drawn by `benches/plot_lock.py` (`make plots`
draws it afresh): the settling run with the phase-domain ring, then the ten transistor cycles from
lock with the model's response beside them.

![lock transient](doc/lock_typ.png)

The tuning curves at the typical corner, both temperature ends, from the same CI run, drawn by
`benches/plot_tuning.py`:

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

`make sim` takes about 24 minutes of CPU (1420 s and 23 min 38 s of wall time in a clean clone with an empty HOME, on commit 4d56db2, which printed the CI run's typical figures again). The loop bench writes its per-edge log to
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
| icp | in | 2 | pump current about 18, 25, 33 or 41 uA at typical |
| vforce | in | 1 | holds vctrl at 0.55 V for the band search, with the pump off |
| az, latch | in | 1 each | comparator auto-zero and decision |
| comp_out | out | 1 | 1 when vctrl rose since auto-zero |
| pd | in | 1 | power-down: header off, stage 1 held differentially |
| bypass | in | 1 | routes ref to every phase output |
| null_sample | in | 1 | samples the compensation legs' null from the ring supply, after power-up and at each recalibration |

The control logic in `rtl/` (top module `biar_logic`) drives these ports. Its user guide and register
table are in `doc/control_logic.rst`.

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

The pump trim icp = 01 (about 25 uA at typical) is nominal and is the reset value. The band is found by the band search at each corner and
temperature. The bands and their ranges at each corner are printed by the tuning bench.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file, and the analog top `biar_core.spice` |
| `benches/` | block testbenches (plain ngspice decks), the loop and tuning bench scripts, the behavioural loop |
| `biar/` | measurement, deck, characterisation and fitting code used by the bench scripts |
| `rtl/` | the control logic, synthesisable SystemVerilog |
| `model/` | the real-number SystemVerilog loop model and its scenario testbench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement and fitting code, and the model's typical parameter set in `tests/cases/` |
| `doc/` | design review, user guides of the ring, the logic, the model and the supply bench, loop bring-up notes, and one note for each design failure |

## Simulation cost

The analog top holds about 1600 transistors, about 1000 device instances in ngspice because `m`
copies are one instance. A whole transistor run of the loop long enough to settle would take hours,
so the loop bench takes the two-run form of the specification, described in the loop bring-up notes.
Its CPU time at the typical corner in the CI run of commit b25f273, on the eight-core machine loaded by the other
benches, was as follows.

| Run | CPU |
|---|---|
| ring fit | 205 s |
| pump currents, two operating points | 8 s |
| detector delay and reset | 33 s |
| charge of single pump pulses | 84 s |
| settling run with the phase-domain ring | 187 s |
| three probes of the whole loop to its first fb edge | 253 s |
| whole loop, ten reference cycles at 51 time steps a ring cycle | 795 s |
| model | 0.1 s |
| total | 1565 s |

The total is 26 minutes against the plan's 15 minutes a corner. The single whole-loop run of 1.6 us
(`make loop-long`) took 25 to 39 CPU-minutes a corner on the first-cut blocks.

In the CI run of commit 5d0a94b the loop bench took 1608 to 2039 s of CPU a corner, the model bench
1911 to 2185 s, the supply bench 1712 s at slow, 2489 s at typical and 3359 s at fast for its two
frequencies together, and a phases sample 74 to 96 s. The CI run took 86 min 45 s, over the 60
minutes aimed at. In its last 40 minutes the machine also ran one `make sim` for 17 minutes and two
tuning runs for about 16 minutes.
signoff starts the runs in the order of the specification's rows, so the loop bench's slow and fast
runs, which the lock_corners row brings in, start last and end the run.
