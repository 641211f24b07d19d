# Biar datasheet

Biar is an integer-N charge-pump PLL that clocks a DDR memory PHY on IHP SG13G2 at 1.2 V. It
multiplies a 25 MHz reference by N = 16 to 24 and gives eight phases 45 degrees apart, from 400 to
600 MHz in 25 MHz steps. The oscillator is a four-stage pseudo-differential ring with a 4-bit
capacitor band bank, fed from its own supply node behind a header transistor. A compensation
branch set by a 5-bit code cancels the ring's supply sensitivity, which changes size and sign with
band, frequency and temperature. The control logic powers the ring up, finds the band, sets the
code with a SAR calibration while the loop is locked, and reports lock on its own pin and in a
register block clocked by the reference. You can also route the reference to every phase output
(bypass), freeze the code (calibration hold) and recalibrate without dropping lock.

Every figure in this datasheet comes from simulation, and each one names its run. There is no
silicon.

## Block diagram

The IP is two views that you connect by signal name: the analog top `biar_core`
(`spice/biar_core.spice`) and the control logic `biar_logic` (`rtl/`).

```
             vdd  vss
              |    |
+-------------+----+----------------------- biar_core ------------------------------+
|                                                                                   |
|  ref --+--> PFD --up/dn--> CP --> LF --vctrl--> RING --8 nodes--> PHBUF x8 -------+--> ph[7:0]
|        |     ^              |                   band bank,          ^             |
|        |     |              |                   header,             |             |
|        |     |              |                   compensation        |             |
|        |     |              +--> vbuf --> COMPARATOR --> comp_out   |             |
|        |     +-- fb <-- DIVIDER (2/3 cells) <-- divider buffer      |             |
|        +--------------------- ref for bypass -----------------------+             |
|  BIAS (beta multiplier) feeds CP, RING and COMPARATOR                             |
+----+-----------------------------------------------------------------^------------+
     | fb, comp_out                   band, code, trial, cal_step,     |
     |                                null_sample, p, icp, vforce,     |
     v                                az, latch, pd, bypass            |
+----+-----------------------------------------------------------------+------------+
|  biar_logic: fb counter (fb domain), synchroniser, sequencer, band search,        |
|  calibration SAR, lock monitor and register block (ref domain)                    |
+-----------------------------------------------------------------------------------+
       ^ ref, rst_n, reg_addr, reg_wdata, reg_we              v reg_rdata, lock
```

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| vdd | supply | 1 | 1.2 V supply of the analog top and of the logic's standard cells |
| vss | supply | 1 | ground |
| ref | in | 1 | 25 MHz reference, the clock of the logic and the source of the bypass path |
| rst_n | in | 1 | reset of the logic, active low, asserted asynchronously and released on the second rising edge of ref |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write enable, sampled on the rising edge of ref |
| reg_rdata | out | 8 | read data of the address presented one cycle earlier |
| lock | out | 1 | the loop is locked |
| ph | out | 8 | phase k at k times 45 degrees, each able to drive a sg13g2_buf_8 and 100 fF of wire |

The register bus is synchronous to ref. A write takes effect on the rising edge of ref with reg_we
asserted. reg_rdata holds the register at reg_addr as it was on the previous rising edge. The
register block leaves reset on the second rising edge of ref after rst_n rises, so a write before
the third edge is lost. Because `ref` is a SystemVerilog keyword, the logic declares its port as the
escaped name `\ref`, which reads `ref` in every netlist.

The signals below run between the two views and leave the IP nowhere. Every one driven by the logic
comes from a flip-flop.

| Signal | From | Width | Function |
|---|---|---|---|
| fb | biar_core | 1 | divided ring clock, which clocks the logic's fb counter alone |
| comp_out | biar_core | 1 | 1 when vctrl rose since the comparator was auto-zeroed |
| band | biar_logic | 4 | band bank, 0 is the fastest band |
| code | biar_logic | 5 | compensation code, code[4] the sign (1 is negative) and code[3:0] the weight |
| trial | biar_logic | 1 | half-weight leg against the sign of code[4], during a calibration decision |
| cal_step | biar_logic | 1 | steps the ring supply down for a calibration decision (57.6 to 62.0 mV in the supply bench at the three corners and 52.0 to 52.6 mV at the slow corner and -40 C, CI run of commit d664eee) |
| null_sample | biar_logic | 1 | samples the compensation legs' null from the ring supply |
| p | biar_logic | 4 | divider setting, N - 16 |
| icp | biar_logic | 2 | pump trim |
| vforce | biar_logic | 1 | holds vctrl at the window's midpoint with the PFD idle |
| az | biar_logic | 1 | auto-zeroes the comparator |
| latch | biar_logic | 1 | the comparator decides on its rising edge |
| pd | biar_logic | 1 | ring power-down, header off and stage 1 held |
| bypass | biar_logic | 1 | routes ref to every phase output |

## Registers

Every wait is counted in reference cycles (40 ns), and a wait of 0 acts as 1. Unused bits read as
0, and writes to them are ignored. A write to the control register sets all six of its bits at
once, so every write must carry enable and the other bits that you want to keep.

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x0 | control | 0 | 1 | R/W | enable. Writing 0 powers the ring down, and writing 1 again runs the whole start-up |
| | | 1 | 0 | R/W | bypass. Turns the ring off, asserts vforce and routes ref to every phase. Clearing it runs the whole start-up |
| | | 2 | 0 | R/W | cal_hold. Lets a running search finish and starts no later calibration or recalibration |
| | | 3 | 0 | W | recalibrate. Writing 1 requests one recalibration while locked. Reads 0 |
| | | 4 | 0 | R/W | band_override. The band follows band_value and the band search is skipped. Clearing it keeps that band |
| | | 5 | 0 | R/W | code_override. The code follows code_value and calibration is skipped. Clearing it keeps that code |
| 0x1 | divide | 4:0 | 20 | R/W | N. A write outside 16 to 24 is refused, keeps the old value and sets n_refused. An accepted write restarts the band search |
| 0x2 | pump | 1:0 | 1 | R/W | icp, the pump trim. 1 is nominal |
| 0x3 | band_value | 3:0 | 8 | R/W | band used while band_override is set |
| 0x4 | code_value | 4:0 | 0 | R/W | code used while code_override is set, in the format of the code signal |
| 0x5 | power_wait | 7:0 | 25 | R/W | header and bias settling after pd falls, and the time pd is held between power-up tries |
| 0x6 | null_wait | 7:0 | 4 | R/W | length of the null_sample pulse |
| 0x7 | band_wait | 7:0 | 4 | R/W | settling after a band change, before a count |
| 0x8 | acquire_wait | 7:0 | 24 | R/W | wait after vforce is released, in units of 4 cycles |
| 0x9 | code_wait | 7:0 | 48 | R/W | settling after a code change, before auto-zero |
| 0xA | az_wait | 7:0 | 8 | R/W | length of the az pulse |
| 0xB | step_wait | 7:0 | 64 | R/W | settling after cal_step rises, before the latch |
| 0xC | status | 0 | 0 | R | lock |
| | | 1 | 0 | R | cal_done, a calibration or recalibration has ended since the last start-up |
| | | 2 | 0 | R | cal_fail, the last search ended at an end code that still needed to move |
| | | 3 | 0 | R | ring_fail, three power-up tries found no plausible fb count, or three restarts since the last lock ended without lock |
| | | 4 | 0 | R/W1C | lock_lost, set when lock drops. Write 1 to clear |
| | | 5 | 0 | R/W1C | n_refused, set by a refused write of N. Write 1 to clear |
| | | 6 | 0 | R | busy, a power-up, search or calibration is running |
| 0xD | band | 3:0 | 8 | R | band in use |
| 0xE | code | 4:0 | 0 | R | code in use |
| 0xF | state | 4:0 | 0 | R | sequencer state, listed below |

| State | Name | State | Name |
|---|---|---|---|
| 0 | off | 9 | acquire count |
| 1 | power-up wait | 10 | calibrate |
| 2 | power-up null sample | 11 | final band settle |
| 3 | power-up count | 12 | final band count |
| 4 | power-up retry | 13 | recalibration null sample |
| 5 | ring fail | 14 | recalibrate |
| 6 | band settle | 15 | locked |
| 7 | band count | 16 | bypass |
| 8 | acquire wait | | |

The RTL names the register at 0x9 `settle_wait` and the address constants of 0x7, 0x9 and 0xB
`ADDR_SETTLE_BAND`, `ADDR_SETTLE_CODE` and `ADDR_SETTLE_STEP`.

## Start-up, bypass, calibration hold and recalibration

After rst_n is released the logic runs the start-up by itself with N = 20. It powers the ring up
with vctrl forced to the window's midpoint, finds the band with a SAR on the fb count, lets the
loop acquire, calibrates the code while locked, moves to the nearer of the two bands that bracket
the target, acquires again and recalibrates by one step. lock rises once a 64-cycle count of fb is
exactly 64. To lock at another N, write it to 0x1 after the third rising edge of ref and within the
power-up (the first 1.9 us at the reset waits), and the band search will use it. A later accepted
write of N restarts the sequence from the band search. In the model bench lock rose 69.3 to 82.0 us
after reset (fast and slow corners, worst of N = 16 to 24, CI run of commit d664eee).

Once lock is asserted the logic keeps the running difference between the fb count and the number of
reference cycles. Lock drops when its magnitude reaches two, lock_lost is set, and the loop acquires
again with the same band and code and no recalibration. Write 0x10 to 0xC to clear lock_lost.

A write to 0x0 sets every control bit at once, so each value below carries enable (bit 0). The
table gives the writes in order and what the status register (0xC) and the state register (0xF)
show.

| Operation | Writes, in order | What you see |
|---|---|---|
| Start-up at 600 MHz | 0x1 = 24 during power-up | busy reads 1 while state runs from 1 to 15. At lock, lock and cal_done read 1 and busy 0, and 0xD and 0xE give the band and code |
| Bypass | 0x0 = 0x03 | lock and busy fall at once and state reads 16. pd and vforce are asserted, and every ph carries ref |
| Leave bypass | 0x0 = 0x01 | the whole start-up runs again, from the power-up tries, with the band and code last used. cal_done and cal_fail are cleared, and lock rises at its end |
| Calibration hold | 0x0 = 0x05 | a search that is running ends normally and the code then stays as 0xE reads it. A recalibrate request made while the hold is set is dropped |
| Release the hold | 0x0 = 0x01 | nothing starts, unless the hold had skipped the start-up calibration (see below) |
| Recalibrate while locked | 0x0 = 0x09 with lock set and the hold clear | within three cycles state reads 13, then 14, and busy rises while lock stays asserted. At the end state reads 15, busy falls and cal_done reads 1. cal_fail reads 1 when the code stopped at an end code that still needed to move |
| Power down | 0x0 = 0x00 | the ring and its header are off, lock falls and state reads 0. Writing 0x01 runs the whole start-up |

The recalibration starts from the present code. It pulses null_sample to take a fresh null from the
ring supply, then tests the point half a step above the code and steps the code up while the ring
still needs a higher code, or else does the same downward. The code moves one step a decision and
never moves back, so the outputs only ever see the present code and its neighbours. Each decision
lasts code_wait, az_wait and step_wait and three cycles more (about 125 cycles, or 5 us, at the
reset values), and a recalibration that keeps its code takes two decisions. Poll busy from the
fourth cycle after the write, because the request needs three cycles to start the sequence.

If you set the hold before the start-up calibration begins (0x0 = 0x05 during the power-up), the
loop locks at code 0 with cal_done low. Clearing the hold then runs that calibration, with the
final band step, the acquisition and the recalibration after it. lock falls until that sequence
ends, and lock_lost is not set. A recalibration that the hold skipped is not run when you clear it,
so write recalibrate afterwards.

Bypass takes priority over enable, and both end whatever the sequence was doing. In bypass the
ring is powered down and each phase buffer passes ref to both of its outputs, so all eight phases
carry the reference in phase with each other.

ring_fail is set after three power-up tries with no plausible fb count, or after three restarts
since the last lock that ended without lock. The ring then stays powered down until you clear
enable or set bypass.

The ramp rows of the model bench exercise the recalibration while locked (one request half way
through each 60 C ramp in 1 ms), and the logic bench covers every operation in the table around the
loop model. Bypass and power-down have not been simulated on the analog transistors in a bench of
the CI run.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 25 | 125 | C |
| Reference | | 25 | | MHz |
| N | 16 | | 24 | |
| Output frequency, 25 MHz times N | 400 | | 600 | MHz |
| Load on each phase output | | sg13g2_buf_8 and 100 fF | | |

The output frequency is set by N alone, in 25 MHz steps, with no post-divider. Write N to 0x1 (for
example 24 for 600 MHz). The reset value is N = 20 (500 MHz).

The corners below cover the supply and temperature range. The benches drive ref through kit
buffers, and the supply bench feeds vdd through 1 ohm of package.

| Corner | Process | vdd (V) | Temperature (C) | rppd and cap_cmim |
|---|---|---|---|---|
| typ | tt | 1.2 | 25 | typical |
| slow | ss | 1.14 | 125 | wcs |
| fast | ff | 1.26 | -40 | bcs |

The tuning and ring benches run every corner at both -40 and 125 C. Each block's shortest bench
(bias, comparator, comparator noise, tuning, detector charge, pump, phases at two samples, and the
drawn ring alone)
has also been run at six crossings of the supply, temperature and passive ranges against the process
corners with `make crossings` (crossings guide, `doc/crossings.rst`). Every row is met there. The
loop gain (pump current times oscillator gain) at the pump's reset trim moves by up to 48% from its
typical value at four of the crossings, against the 25% that one trim step covers, and nothing sets
the trim by corner yet (see What is not met).

## Performance

Every figure below comes from the CI run of commit d664eee, which ran `signoff run` on
`signoff/biar.toml` and `signoff/ring.toml` in a clean clone. It ended in SIGNOFF OPEN for the loop,
whose open rows are the deterministic jitter and the supply sensitivity at 600 MHz at the slow
corner's cold end, and SIGNOFF PASS for the drawn ring, in 32 min 20 s with 204 CPU-minutes of
runs. The Run column names the bench, and each minimum and maximum names its
corner, and its temperature end or mismatch sample where the bench runs more than one. The ring is
drawn, and every bench that simulates the ring uses its extracted layout (capacitance only) with the
other analog blocks as schematics with their estimated wire loads. The model is the real-number loop
model, fitted in the same run to those netlists at the same corner. The Code column says whether a
figure is taken at code 0 (before calibration) or at the code that the calibration found (after
calibration).

| Row | Limit | Min | Typ | Max | Source | Code | Run |
|---|---|---|---|---|---|---|---|
| Range, lowest frequency (band 15, vctrl 0.30 V) | 400 MHz or less | 266.4 MHz (slow, 125 C) | 325.4 MHz (-40 C), 321.7 MHz (125 C) | 391.5 MHz (fast, 125 C) | extracted ring with its loads | code 0 | tuning bench |
| Range, highest frequency (band 0, vctrl 0.80 V) | 600 MHz or more | 731.9 MHz (slow, 125 C) | 908.0 MHz (-40 C), 899.5 MHz (125 C) | 1078.1 MHz (fast, 125 C) | extracted ring with its loads | code 0 | tuning bench |
| Band overlap | 3% or more | 43.7% (slow, -40 C) | 60.8% (-40 C), 61.8% (125 C) | 72.3% (fast, -40 C) | extracted ring with its loads | code 0 | tuning bench |
| Supply sensitivity, 400 MHz | 0.15 or less | 0.019 (typ, code -4) | 0.019 | 0.075 (fast, code -1) | extracted ring, calibration search on transistors | after calibration | supply bench |
| Supply sensitivity, 600 MHz | 0.15 or less | 0.019 (typ, code -6) | 0.019 | 0.046 (fast, code -3) | extracted ring, calibration search on transistors | after calibration | supply bench |
| Supply sensitivity, 400 MHz, slow corner at -40 C | 0.15 or less | | | 0.149 (code -12) | extracted ring, calibration search on transistors | after calibration | supply bench |
| Supply sensitivity, 600 MHz, slow corner at -40 C | 0.15 or less | | | **0.186 (code -14), not met** | extracted ring, calibration search on transistors | after calibration | supply bench |
| Supply sensitivity, 400 MHz (stretch) | 0.08 or less | 0.019 (typ) | 0.019 | 0.075 (fast) | as above | after calibration | supply bench |
| Supply sensitivity, 600 MHz (stretch) | 0.08 or less | 0.019 (typ) | 0.019 | 0.046 (fast) | as above | after calibration | supply bench |
| Deterministic jitter, 20 mV pp at 10 MHz on vdd, worst of 400 and 600 MHz | 50 ps pp or less | 43.2 ps (typ) | 43.2 ps | **51.8 ps (slow, 400 MHz), not met** | model, loop closed | after calibration | model bench |
| Random jitter, 10 kHz to 12.5 MHz at 600 MHz, slow corner | 15 ps rms or less | | | 6.61 ps (slow) | estimate from .noise and the impulse sensitivity of the extracted ring, at the model's lock point | after calibration (code -12) | model bench |
| Power at 600 MHz, judged at typ | 28 mW or less | 5.46 mW (slow) | 6.44 mW | 7.81 mW (fast) | whole transistor loop, extracted ring | code 0 | loop bench |
| Phase spacing error, worst of 400 and 600 MHz | 4 degrees or less | 0.79 degrees (sample 7) | 20 mismatch samples at typ | 3.37 degrees (sample 17) | extracted ring and schematic buffers, the kit's mismatch models on every device | code 0 | phases bench |
| Duty cycle, lowest | 47% or more | 48.76% (sample 18) | 20 mismatch samples at typ | 49.38% (sample 11) | as above | code 0 | phases bench |
| Duty cycle, highest | 53% or less | 49.82% (sample 12) | 20 mismatch samples at typ | 50.17% (sample 9) | as above | code 0 | phases bench |
| Cycle slips in 60 C ramps in 1 ms, one recalibration while locked | none | 0 | 0 | 0 | model with the logic | after calibration | model bench |
| Band changes in the same ramps | none | 0 | 0 | 0 | model with the logic | after calibration | model bench |
| Fewest recalibrations completed while locked in one ramp | 1 or more | 1 | 1 | 1 | model with the logic | after calibration | model bench |
| Lock time from reset, worst of N = 16 to 24 | 100 us or less | 69.3 us (fast) | 74.2 us | 82.0 us (slow) | model with the logic | through band search and calibration | model bench |
| Lock error at 600 MHz, typical | 100 ps or less | | 8.69 ps | | two-run loop, extracted ring | code 0 | loop bench |
| Lock error at 600 MHz, every corner | 100 ps or less | 2.79 ps (fast) | 8.69 ps | 8.69 ps (typ) | two-run loop, extracted ring | code 0 | loop bench |
| Model against transistors on a 1 ns phase step | 20% or less | 6.88% (slow) | 10.65% | 13.08% (fast) | model against the whole transistor loop, extracted ring | code 0 | loop bench |
| Reference spur at 25 MHz (stretch) | -38 dBc or less | -94.69 dBc (typ) | -94.69 dBc | -81.97 dBc (slow) | schematic PFD, pump and filter locked at 600 MHz around the phase-domain ring, with the extracted ring's gain | in lock, trim 01 | pump bench |
| Logic bench failures | none | | 0 of 32 cases | | RTL around the model, typical parameters | | logic bench |
| Calibration failure flagged, loop still locked | flagged | | 1 | | RTL around the model | | logic bench |
| Outputs unknown after reset | none | | 0 | | RTL in Icarus | | logic bench |
| Router violations, stock OpenROAD flow | none | | 0 | | routed layout of the logic | | flow bench |
| Setup slack, flow's slow corner (1.08 V, 125 C), 5% derate | 0 ns or more | | 8.233 ns | | routed layout of the logic, OpenRCX parasitics | | flow bench |
| Hold slack, flow's slow corner, 5% derate | 0 ns or more | | 0.277 ns | | as above | | flow bench |
| Setup slack, flow's fast corner (1.32 V, -40 C), 5% derate | 0 ns or more | | 9.298 ns | | as above | | flow bench |
| Hold slack, flow's fast corner, 5% derate | 0 ns or more | | 0.118 ns | | as above | | flow bench |
| Drawn ring alone, highest frequency (band 0, vctrl 0.80 V) | 600 MHz or more | 733.4 MHz (slow, 125 C) | 909.9 MHz (-40 C), 901.2 MHz (125 C) | 1079.7 MHz (fast, 125 C) | extracted ring, each node loaded as in the loop | code 0 | ring bench, `signoff/ring.toml` |
| Drawn ring, DRC, LVS, extraction and LEF | clean | | clean, 246 devices and 26 ports matched, 34676 um2, 2390 fF of wiring | | layout | | `signoff/ring.toml` |

The lock error is the largest offset between ref and fb edges over the last ten reference cycles of
the settling run. That run keeps the PFD, pump, filter and bias as transistors and replaces the ring
and divider by a phase-domain model fitted to the extracted ring at the same corner. The ten
following reference cycles run the whole transistor loop from lock after a 1 ns phase step, and
every one of them showed exactly 24 ring cycles in each fb period at every corner. The loop bench's
acquisition run starts the same transistor detector, pump and filter a whole band step fast, as the
band search can leave the loop, and its error over the last ten of 100 reference cycles is 2.32 ps
at typ, 16.78 ps at slow and 6.89 ps at fast, after fb has led by up to 9.19 ns. The loop bench
prints power at every corner, and the row judges it at typ alone. The random jitter is an estimate,
because ngspice has no periodic noise analysis and its devices are silent in transient. L at 1 MHz
is -99.6 dBc/Hz in the same estimate.

At the slow corner and 600 MHz the supply bench's search and its recalibration both end at code -15
with cal_fail set, and S there is -0.039. Expect cal_fail in the status register at that corner and
frequency with the loop locked. The other five calibrations end inside the code range.

| Corner | 400 MHz: code, S | 600 MHz: code, S | S at 10 MHz, 400 and 600 MHz | Model jitter, 400 and 600 MHz |
|---|---|---|---|---|
| typ | -4, -0.019 | -6, -0.019 | 0.150, 0.111 | 43.2, 36.6 ps |
| slow | -13, -0.045 | -15, -0.039 (cal_fail) | 0.159, 0.155 | 51.8, 47.7 ps |
| fast | -1, +0.075 | -3, -0.046 | 0.193, 0.114 | 49.5, 35.8 ps |

The codes and S come from the supply bench, which feeds vdd through 1 ohm of package. The model
calibrates on its own fitted tables and reaches nearby codes (-4 and -5 at typ, -11 and -12 at
slow, -1 and -2 at fast).

The project holds nine more rows of its own, and the model bench prints the phase margin that the
plan budgets. None of these is a row of the specification.

| Row | Limit | Min | Typ | Max | Source | Run |
|---|---|---|---|---|---|---|
| Bias current's supply sensitivity, ring and pump outputs | 0.01 or less | 0.0046 (fast, -40 C) | 0.0056 (-40 C), 0.0060 (125 C) | 0.0082 (fast, 125 C) | schematic | bias testbench |
| Comparator noise in one decision | 200 uV rms or less | 72.8 uV (slow, -40 C) | 76.6 uV (-40 C), 110.1 uV (125 C) | 116.8 uV (fast, 125 C) | schematic, .noise | comparator noise bench |
| Comparator wrong decisions, vdd stepped through 1 ohm | none | 0 | 0 | 0 | schematic, latch 40 ns after az falls; with the logic's reset step_wait (2.56 us) decisions on a 0.5 mV rise fail at typical, slow and fast | comparator testbench |
| Model jitter against its own transistor tone run | 20% or less | 8.33% (typ) | 8.33% | 10.55% (fast) | model against the extracted ring, open loop | model bench |
| Pump up and down mismatch at the lock point, 600 MHz | within 5% | -0.665% (slow) | -0.074% | +0.398% (fast) | schematic pump, trim 01 | pump bench |
| Detector cases with a cycle of charge of the wrong sign, fb as the divider's pulse leading and lagging by up to 19 ns | none | 0 of 13 | 0 of 13 | 0 of 13 | schematic detector, pump and filter | detector charge bench |
| Detector reset width, ref and fb aligned | 150 ps or more (plan) | 439.4 ps (fast) | 615.5 ps | 890.4 ps (slow) | schematic | detector charge bench |
| Lock error 4 us after a start a whole band step fast | 100 ps or less | 2.32 ps (typ) | 2.32 ps | 16.78 ps (slow) | schematic detector, pump and filter around the phase-domain ring fitted to the extracted ring | loop bench, acquisition run |
| Phase margin at the reset trim, R and C 10% off | 48 degrees or more (plan) | 50.5 degrees (slow) | 54.6 degrees | 54.6 degrees (fast) | model of the loop, extracted ring's gain, schematic pump and filter | model bench |

## Plots

The tuning curves of every band at the typical corner, at -40 and 125 C, come from the tuning
bench on the extracted ring at code 0 in the CI run of commit 3555aeb.

![tuning curves](tuning_typ.png)

The lock transient at the typical corner and 600 MHz comes from the loop bench in the CI run of
commit d664eee, with the settling run on the phase-domain ring above and ten reference cycles of the whole
transistor loop after a 1 ns phase step below, beside the model's response.

![lock transient](lock_typ.png)

The phase noise estimate of the locked 600 MHz output at the slow corner, by source, comes from the
model bench's noise budget (.noise and the extracted ring's impulse sensitivity) in a `signoff sim`
run on commit f82fdfc.

![phase noise](phase_noise.png)

The drawn ring, 196.9 by 176.1 um, is drawn by `benches/plot_layout.py` from the GDS that
`make layout` builds.

![ring layout](ring_layout.png)

The ring and the tuning bench of the CI run of commit d664eee are those of commit 3555aeb, so the
tuning curves stand for it too. The noise budget's ring and sources are also unchanged, and the CI
run gave the same random jitter estimate.

## What is not met

Two binding rows of the specification are missed. The table adds the plan's loop gain budget,
which the crossings miss. The project's list of open items (`signoff/pending`) holds each of them
with its reason, and the design budgets of the plan that the blocks miss.

| Item | Limit | Best figure | Source and run |
|---|---|---|---|
| Deterministic jitter, 20 mV pp at 10 MHz on vdd, after calibration | 50 ps pp | 51.8 ps at slow and 400 MHz, 47.7 ps at slow and 600 MHz. Typ (43.2 ps) and fast (49.5 ps) are met | model fitted to the extracted ring, loop closed, CI run of commit d664eee, model bench |
| Supply sensitivity at 600 MHz after calibration, slow corner at -40 C | 0.15 | 0.186 at code -14, where the header step still read the wrong way at the last two decisions. 400 MHz there gives 0.149 | extracted ring, calibration search on transistors, CI run of commit d664eee, supply bench |
| Loop gain at the reset trim across the crossings (plan budget) | within 25% of typical | 48.4% over at slow process, 1.26 V, bcs passives and 125 C; 46.6% under at slow process, 1.14 V and -40 C | pump bench at the crossings, `make crossings` on commits 9cfb8b8 and fb61d16 |

The jitter misses because the ring's raw path answers a 10 MHz supply tone in quadrature, and a
calibration at DC cannot cancel a quadrature term. The supply bench measures S at 10 MHz at the
calibrated code as 0.111 to 0.193 in magnitude on the extracted ring, almost all of it imaginary (CI
run of commit d664eee). The repair makes the ring's tail bias answer vddr as fast as its stages do,
and it changes the ring, so it follows the rest of the specification.

The calibration reads the ring's response to its header step, which at the slow corner's cold end
disagrees with its response to a vdd step. At 600 MHz there the search stops at code -14, where the
header step still reads the wrong way and S against vdd is -0.186. Making the calibration's step
read a vdd change at that end is the next change to the calibration.

The plan's design budgets below are not rows of the specification, and every locked row but the
two above is met while they are missed. Each figure names its run. The CI run of commit d664eee
gave the same figures as the earlier CI runs that the pending list names.

| Budget | Target | Figure | Run |
|---|---|---|---|
| Pump up and down mismatch | 5% | 7.0% at fast, 125 C and vctrl 0.3 V (7.9% at trim 3) | pump testbench, schematic of commit cb947e5 |
| Compensation range each way | 1.5 in steps of 0.1 or less | about 0.89, 1.07 and 1.28 at slow, typ and fast, in steps of 0.059 to 0.085 | ring probe, schematic of commit 14d8822 |
| Calibration at slow and 600 MHz | ends inside the code range | code -15 with cal_fail set, S 0.039 | supply bench, extracted ring, CI run of commit d664eee |
| Compensation branch pole | 300 MHz or more | 577 MHz or more, no operating point at slow and -40 C | AC analysis, schematic of commit 14d8822 |
| Header step against a vdd step | 0.03 | 0.036 at slow and 600 MHz | supply bench, schematic of commit 0b9a3d2 |
| Ring gain | 0.5 to 0.9 of f per volt | 0.84 to 1.18 | tuning bench, extracted ring, CI run of commit d664eee |
| Band step | 6% | 6.08% at slow and -40 C, 6.98% at a crossing | tuning bench, extracted ring, CI run of commit d664eee, and the crossing on the schematic of commit 7ce39d4 |
| Ring settling after a vdd step | 20 ns | 32.7 ns at fast and 400 MHz | supply bench, extracted ring, CI run of commit d664eee |
| Phase spacing | 2 degrees | 3.37 degrees | phases bench, extracted ring, CI run of commit d664eee |
| S at 10 MHz at the calibrated code | 0.08 | 0.111 to 0.193 | supply bench, extracted ring, CI run of commit d664eee |

The pending list also keeps findings not yet acted on. The fast corner's supply figures carry about
0.02 of numerical error from the time step. The comparator has been stepped on vdd alone and run
with mismatch at typical only. The ring's bias current follows a 10 MHz supply tone with 0.35 to
0.56 of it, and its share of S at 10 MHz is not measured. The held null moves by 1.9 mV with the
code. The lowest frequency at fast and 125 C, 391.5 MHz, lies 2.2% under the 400 MHz limit. The
contact resistance that the drawn stages add is estimated at under 1% and not simulated.
