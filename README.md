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

The [datasheet](doc/datasheet.md) gives the pins, the register map, the operating conditions and every figure of the specification with its run.

Each figure names the run that made it and whether it comes from the extracted layout, the
schematic or the model. The ring is drawn (`layout/ring.tcl`), and every bench of the loop simulates
its extracted netlist with the other blocks as schematics, so a figure marked "extracted ring" comes
from the ring's extracted layout and the other blocks' schematics with their estimated wire loads.
The CI run is `.ci/run` on a clean clone of commit d664eee (`signoff run` on `signoff/biar.toml` and
`signoff/ring.toml`), which ended in SIGNOFF OPEN for the loop, with two rows open, and SIGNOFF PASS
for the drawn ring, in 32 min 20 s with 204 CPU-minutes of runs and nothing else on the machine. A row that is not met or not built yet stands in
`signoff/pending` with its reason. The tuning figures are the worst over both temperature ends of
each corner. The supply bench feeds vdd through 1 ohm of package, so its codes and S are taken under
a real supply.

The release run, `signoff run --release signoff/biar.toml` on the clean clone of commit ccceb13
after its CI run, ended in SIGNOFF FAIL in 40 min 53 s, because a release allows nothing open. 31 of
32 spec items and 3 of 3 faults passed. The one row that still stands is the deterministic jitter,
51.8 ps at the slow corner and 400 MHz against 50 ps, whose three recorded attempts are in the failure
note on the model's single lag. Its repair is the ring's 10 MHz repair. Since that run the locked
limits add the slow corner's cold end, where the supply sensitivity at 600 MHz misses (0.186 against
0.15), and the detector was mended, so that run's spur and lock figures are replaced below.

| Row | Limit | Worst figure | Source | Run |
|---|---|---|---|---|
| Drawn ring alone, highest frequency | 600 MHz or more | 733.4 MHz (slow, 125 C); 901.2 typ, 1076.4 fast | extracted ring | CI run, ring bench |
| Drawn ring: DRC, LVS, extraction, LEF | clean | clean; 34676 um2, 2390 fF of wiring | layout | CI run, `signoff/ring.toml` |
| Range, lowest frequency | 400 MHz or less | 391.5 MHz (fast, 125 C); 325.4 typ, 285.8 slow | extracted ring with its loads | CI run, tuning bench |
| Range, highest frequency | 600 MHz or more | 731.9 MHz (slow, 125 C); 899.5 typ, 1074.9 fast | extracted ring | CI run, tuning bench |
| Band overlap | 3% or more | 43.7% (slow, -40 C) | extracted ring | CI run, tuning bench |
| Supply sensitivity at 400 MHz | 0.15 or less | 0.075 (fast, code -1); 0.045 slow (code -13), 0.019 typ (code -4) | extracted ring, search on transistors | CI run, supply bench |
| Supply sensitivity at 600 MHz | 0.15 or less | 0.046 (fast, code -3); 0.039 slow (code -15, cal_fail set), 0.019 typ (code -6) | extracted ring, search on transistors | CI run, supply bench |
| Supply sensitivity at 400 MHz, slow corner at -40 C | 0.15 or less | 0.149 (code -12) | extracted ring, search on transistors | CI run, supply bench |
| Supply sensitivity at 600 MHz, slow corner at -40 C | 0.15 or less | **0.186 (code -14), not met** | extracted ring, search on transistors | CI run, supply bench |
| Deterministic jitter | 50 ps pp | **51.8 ps (slow, 400 MHz), not met**; 49.5 ps fast, 43.2 ps typ | model fitted to the extracted ring, closed loop | CI run, model bench |
| Random jitter | 15 ps rms | 6.61 ps (slow, 600 MHz), an estimate; -99.6 dBc/Hz at 1 MHz | .noise and the impulse sensitivity of the extracted ring, at the model's lock point | CI run, model bench |
| Power at 600 MHz, typical | 28 mW or less | 6.44 mW | extracted ring, whole loop | CI run, loop bench |
| Phase spacing | 4 degrees or less | 3.37 degrees (sample 17 of 20) | extracted ring and schematic buffers, mismatch on every device | CI run, phases bench |
| Duty cycle | 47 to 53% | 48.76 to 50.17% | extracted ring and schematic buffers, mismatch on every device | CI run, phases bench |
| Cycle slips and band changes in 60 C ramps | none | none at any corner | model fitted to the extracted ring | CI run, model bench |
| Recalibrations while locked in a ramp | 1 or more | 1 in every ramp | model fitted to the extracted ring | CI run, model bench |
| Lock time from reset | 100 us or less | 82.0 us (slow, N = 16 to 24); 74.2 us typ, 69.3 us fast | model with the control logic | CI run, model bench |
| Lock error at 600 MHz, typical | 100 ps or less | 8.69 ps | extracted ring, two-run loop | CI run, loop bench |
| Lock error at 600 MHz, every corner | 100 ps or less | 8.69 ps (typ); 6.18 ps slow, 2.79 ps fast | extracted ring, two-run loop | CI run, loop bench |
| Model agreement on a 1 ns phase step | 20% or less | 13.08% (fast); 10.65% typ, 6.88% slow | model against the extracted ring | CI run, loop bench |
| Lock error 4 us after a start a whole band step fast (project row) | 100 ps or less | 16.78 ps (slow); 2.32 ps typ, 6.89 ps fast; fb leads by up to 9.19 ns on the way | schematic detector, pump and filter around the phase-domain ring fitted to the extracted ring | CI run, loop bench ([loop bring-up notes](doc/loop_bringup.rst)) |
| Detector charge of the wrong sign, fb as the divider's pulse (project row) | no case | none of 13 cases at any corner | schematic detector, pump and filter | CI run, pfd bench ([detector guide](doc/pfd.rst)) |
| Detector reset width (plan budget, project row) | 150 ps or more | 439.4 ps (fast); 615.5 ps typ, 890.4 ps slow | schematic | CI run, pfd bench |
| Logic bench failures | 0 | 0 (32 cases) | control logic around the model | CI run, logic bench |
| Calibration failure flagged and locked | 1 | 1 | control logic around the model | CI run, logic bench |
| Outputs unknown after reset | 0 | 0 | control logic in Icarus | CI run, logic bench |
| Deterministic jitter, model against its own transistor tone run (project row) | 20% or less | 10.6% (fast); 9.6% slow, 8.3% typ | model against the extracted ring | CI run, model bench |
| Phase margin, R and C 10% off, reset trim (plan budget) | 48 degrees or more | 50.5 degrees (slow); 54.6 typ, 54.6 fast | model of the loop, extracted ring's gain, schematic pump and filter | CI run, model bench |
| Reference spur (stretch) | -38 dBc or less | -81.97 dBc (slow); -94.69 typ, -88.75 fast; -79.26 to -90.52 at the six crossings ([pump bench guide](doc/pump.rst), [crossings](doc/crossings.rst), commit 7b054bf) | schematic PFD, pump and filter locked around the phase-domain ring, with the extracted ring's gain | CI run, pump bench |
| Pump mismatch at the lock point (plan budget, project row) | within 5% | -0.665% (slow); -0.074% typ, +0.398% fast | schematic pump, trim 01 | CI run, pump bench |
| Bias current's supply sensitivity (plan budget, project row) | 0.01 or less | 0.0082 (fast, 125 C) | schematic | CI run, bias testbench |
| Comparator noise (plan budget, project row) | 200 uV rms or less | 116.8 uV (fast, 125 C) | schematic, .noise | CI run, comparator noise bench |
| Comparator decisions under a supply stepped through 1 ohm (project row) | no wrong decision | none at any corner and temperature end, with the latch 40 ns after az falls; with the logic's reset step_wait (latch 2.56 us after az falls) decisions on a 0.5 mV rise fail at typical, slow and fast | schematic | CI run, comparator bench |
| OpenROAD flow of the logic | no violation, no negative slack | 0 violations; setup slack 8.233 ns slow, 9.298 ns fast; hold slack 0.277 ns slow, 0.118 ns fast; 2387 cells, 37241 um2 ([flow guide](doc/flow.rst)) | routed layout of the synthesised logic, the flow's own timing | CI run, flow bench |

The drawn ring, from the built GDS, drawn by `benches/plot_layout.py` (`make layout-plot`). The
ring's layout guide (`doc/ring_layout.rst`) gives its floorplan, its sign-off and the loop's figures
before and after extraction.

![ring layout](doc/ring_layout.png)

The ring's response to the 20 mV pp, 10 MHz supply tone at the calibrated code is nearly all in
quadrature, so calibration at DC leaves it standing. The supply bench measures it on the extracted
ring, open loop, at its own calibrated code, and the model bench fits the model's 10 MHz terms from
its own transistor tone runs at code 0 and at the code that the model calibrates to. The model gives
51.8 ps at the slow corner and 400 MHz, against 47.2 ps from its transistor tone run at the same
code. The ring's repair (its tail bias made as fast as its stages) is later work.

| Corner, output | Supply bench: code, S at 10 MHz, TIE pp (extracted ring, open loop) | Model bench: code, transistor TIE pp at that code, model jitter (closed loop) |
|---|---|---|
| slow, 400 MHz | -13, -0.035 + 0.155j, 44.2 ps | -11, 47.2 ps, 51.8 ps |
| slow, 600 MHz | -15, -0.032 + 0.152j, 43.5 ps | -12, 43.6 ps, 47.7 ps |
| typ, 400 MHz | -4, +0.002 + 0.150j, 39.7 ps | -4, 39.9 ps, 43.2 ps |
| typ, 600 MHz | -6, -0.002 + 0.111j, 29.3 ps | -5, 34.0 ps, 36.6 ps |
| fast, 400 MHz | -1, +0.081 + 0.175j, 48.7 ps | -1, 44.8 ps, 49.5 ps |
| fast, 600 MHz | -3, -0.031 + 0.110j, 29.0 ps | -2, 33.4 ps, 35.8 ps |

The loop bench at the typical corner in the CI run of commit d664eee, drawn by
`benches/plot_lock.py` from that run's folder (`make plots` draws it afresh): the
settling run with the phase-domain ring, then the ten transistor cycles from lock with the model's
response beside them.

![lock transient](doc/lock_typ.png)

The tuning curves at the typical corner, both temperature ends, from the CI run of commit 3555aeb,
drawn by `benches/plot_tuning.py`:

![tuning curves](doc/tuning_typ.png)

The phase noise estimate at the slow corner by source, from the model bench's noise budget in a
`signoff sim` run at slow on commit f82fdfc, which gave the random jitter above again, drawn by
`benches/plot_noise.py` (`make noise`):

![phase noise](doc/phase_noise.png)

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Magic 8.3, KLayout with its
Python module (found through `$PYTHON_EXE`), Python 3 with its venv module, and `signoff`, the sign-off
command installed on the design machines. `make venv` creates
`build/venv` and installs numpy, pytest and matplotlib into it from PyPI. Every target below makes it
first and puts it at the front of `PATH`, so the bench scripts that `signoff` starts use it too.
`signoff` judges every figure against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | builds the drawn ring (`make layout`), runs the loop bench at the typical corner on it and draws `build/plots/lock_typ.png` |
| `make tuning` | builds the drawn ring, runs the tuning bench at the typical corner on it and draws `build/plots/tuning_typ.png` |
| `make plots` | runs both and copies the two plots over the committed ones in `doc/` |
| `make loop-long` | runs the whole transistor loop in one run of 1.6 us at the typical corner |
| `make noise` | builds the drawn ring, runs the model bench at the slow corner, whose noise budget runs there alone, and draws `doc/phase_noise.png` |
| `make noise-plot` | draws `doc/phase_noise.png` again from the last slow run of the model bench |
| `make layout` | draws the ring from `layout/ring.tcl` with Magic in `build/layout/` (`ring.gds`, `ring.lef`), adds EXTBlock to its resistors with KLayout, extracts it into `build/extracted/ring.spice` and merges its parallel fingers into `build/extracted/ring_merged.spice`, the netlist that every bench simulates |
| `make gds` | only the GDS and LEF of `make layout` |
| `make layout-plot` | draws `doc/ring_layout.png` from `build/layout/ring.gds` with KLayout |
| `make flow` | takes the control logic through the stock OpenROAD flow into `build/flow` (`doc/flow.rst`) |
| `make crossings` | runs each block's short bench once at the six crossings of the specification's ranges, four at a time, in scratch configurations under `build/crossings`, and writes `build/crossings/results.csv` (`doc/crossings.rst`) |
| `make test` | the CI check: `make layout`, `signoff run` on every configuration in `signoff/` except the locked limits, the pytest tests, then `signoff/pending` |
| `.ci/run` | installs make and the venv module with apt-get where they are missing, builds the layout afresh, runs `make test` and prints its own run time and the CPU of all its processes |

`make sim` takes 11 to 20 minutes of CPU (11 min 29 s of CPU and 11 min 27 s of wall time in a
clean clone of commit c18ae89 with an empty HOME, building the layout from scratch, with nothing else
on the machine; it printed the CI run's typical figures again). The loop bench writes its per-edge log to
`build/signoff/biar.sim.loop/spec/loop/typ/loop_edges.csv`, with one row for each reference edge of
the settling run and of the transistor run, and the model's error beside each transistor edge. The
decks, wave tables and ngspice logs of every run are in the same folder. `signoff sim` exits 1 when a
row printed no figure, so `make sim` draws the plot whenever the bench wrote its per-edge log and
passes the exit code on afterwards. The plot's title names the corner, temperature, N, band and run folder. The plots take their corner by name
(`PLOT_CORNER`, typ by default) and fail when that corner has no run.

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
| icp | in | 2 | pump current 17.8, 25.5, 33.1 or 40.7 uA at typical (model bench, CI run of commit 66b892a) |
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

The pump trim icp = 01 (25.5 uA at typical) is nominal and is the reset value. The band is found by the band search at each corner and
temperature. The bands and their ranges at each corner are printed by the tuning bench.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file, and the analog top `biar_core.spice` |
| `benches/` | block testbenches (plain ngspice decks), the loop, tuning and ring bench scripts, the behavioural loop, the plot scripts |
| `biar/` | measurement, deck, characterisation and fitting code used by the bench scripts |
| `rtl/` | the control logic, synthesisable SystemVerilog |
| `model/` | the real-number SystemVerilog loop model and its scenario testbench |
| `layout/` | the ring's Magic script, the GDS step that adds EXTBlock to its resistors, the finger merge of its extracted netlist, and the configuration through which Magic's own extraction is written |
| `signoff/` | the sign-off configurations (the whole PLL in `biar.toml`, the drawn ring alone in `ring.toml`), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement and fitting code, the model's typical parameter set in `tests/cases/`, and the planted faults' patches in `tests/faults/` (`doc/faults.rst`) |
| `doc/` | design review, user guides of the ring and its layout, the detector, the logic, the model, the supply bench and the pump bench, the crossings, the planted faults, loop bring-up notes, and one note for each design failure |

## Simulation cost

The analog top holds about 1600 transistors, about 1000 device instances in ngspice because `m`
copies are one instance. Magic extracts every finger of the drawn ring as its own transistor (887 in
all), so `make layout` merges each set of parallel fingers into one device with `m` (260 lines),
which is the same circuit and halves the ring's CPU. A whole transistor run of the loop long enough
to settle would take hours, so the loop bench takes the two-run form of the specification,
described in the loop bring-up notes. Its CPU time at the typical corner in the CI run of commit
d664eee, which ran with nothing else on the machine, was as follows.

| Run | CPU |
|---|---|
| ring fit | 74 s |
| pump currents | 2 s |
| settling run with the phase-domain ring, stopped once settled | 71 s |
| acquisition run from a whole band step fast, 4 us | 107 s |
| charge of single pump pulses, with the detector's delay and reset | 57 s |
| two probes of the whole loop to its first fb edge | 45 s |
| whole loop, ten reference cycles at 51 time steps a ring cycle | 366 s |
| model | 0.1 s |
| total | 722 s |

The single whole-loop run of 1.6 us (`make loop-long`) took 25 to 39 CPU-minutes a corner on the
first-cut blocks, and 48 CPU-minutes at the typical corner on the extracted ring (clean clone of
commit dfb672f, beside a CI run), where it ended at +33.7 ps and still falling by about 3 ps a cycle
(bring-up notes, Long single run).

The CI run of commit d664eee, which adds the detector charge bench and the acquisition run, took
32 min 20 s and 204 CPU-minutes for all its processes (printed by `.ci/run`), within the 250 aimed
at, with nothing else on the machine. Earlier CI runs took 274 to 346 CPU-minutes beside other
simulations (42 min 2 s and 286 CPU-minutes on commit 4de7310, 47 min 21 s and 317 CPU-minutes on
commit ccceb13 beside a run of `make loop-long`), so the CPU of the same runs moves by up to 1.7
times with the machine's state. By the benches' own figures the runs of commit d664eee took the
following CPU, each bench over its three corners (tuning and ring over six corner and temperature
ends, phases over 20 samples, supply with the slow corner's cold end as a fourth run).

| Bench | CPU | Budget |
|---|---|---|
| model | 43 min (725 s typ, 892 s slow, 938 s fast) | 15 min a corner, 25 at slow |
| supply | 42 min (614 s typ, 439 s slow, 575 s slow at -40 C, 883 s fast) | 12 min a corner |
| loop | 36 min (722 s typ, 648 s slow, 764 s fast) | 15 min a corner |
| pfd | 20 min (387 to 428 s a corner, 13 cases, CI run of commit dd861fc) | |
| tuning | 18 min (155 to 203 s a run) | 10 min a run |
| phases | 8 min (20 to 26 s a sample) | 2 min a sample |
| ring (drawn ring alone) | 6 min (53 to 65 s a run) | |
| pump | 5 min (88 to 128 s a corner) | |
| flow | 5 min (280 s) | 15 min |

The model bench runs three of its simulations at once and the supply bench its two frequencies at
once, so each of their corners takes more than one core while signoff counts one. That keeps the
longest runs off the end of CI. signoff starts the runs in the order of the specification's rows,
which lists the loop, supply and model rows first.
