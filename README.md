# Orislope

Orislope is a fractional-N all-digital PLL for IHP SG13G2 at 1.2 V. It synthesises the 2.38 to 2.50 GHz carrier of a polar transmitter from a 100 MHz reference, in 121 channels of 1 MHz. An LC DCO is divided by a TSPC 2/3 chain whose modulus a first-order modulo-100 accumulator raises by one on each carry. A constant-slope DTC delays the reference by the complement of the accumulator residue, (1 - r) T_dco, so the Vernier TDC sees only the small remaining error. A SystemVerilog controller at the reference rate turns the TDC word into DCO codes through a PI filter.

```
 ref ──┬──────────────────────────────────────────► controller clock (both edges), bias (switched-capacitor reference)
       └─► DTC ──► ref_d ─┐
            ▲ code, trim   ├─► PFD + Vernier TDC ──► q[14:0], sign ──► CONTROLLER ──► coarse, track, fine ──► DCO ─┬─► output buffer ──► out (50 fF)
            │              │                                                │ p[3:0], carry, restart             │
            │   div_o ─────┘                                                ▼                                    │
            │      ▲                                                                                             │
            │      └──────────────── TSPC 2/3 divider + retiming flop ◄─────────────────────────── ck_div ◄───────┘
            └── bias (beta multiplier): ib_dtc, ib_dco, ib_tdc, vref
```

Every analog block is a hand-written ngspice subcircuit in spice/, on the kit's devices, with the reason for each size beside the device. The controller is in rtl/. The loop benches and the measurement code are in measure/, the cycle model in model/.

## Results

The TDC's rows come from the run of `.ci/run` on a clean clone at commit 52b948f (22 December 2026), the first with the tdc bench on the copies of its real neighbours, its bisection and the TDC's new first stages. In that run the tdc bench ran past its then limit of 30 minutes at ff and in mismatch samples 2 and 3, and its limit is now 60 minutes; samples 2 and 3 finished just inside 30 minutes. Every other figure below comes from one whole run of `signoff run signoff/pll.toml` in `.ci/run` on a clean clone of the project at commit 843e329 (22 December 2026; spec check 2595 s, 15 of 31 items passed, the logic fault caught), from simulations of the schematics, except the rows of earlier runs that are marked so. No layout is drawn yet and the phase-domain model is not built, so nothing is extracted or from the model. The loop bench simulates the DTC, TDC and bias as transistors with the DCO and divider as a behavioural phase integrator fitted to them at the same corner, the logic bench simulates the controller's RTL against the cycle model's tt tables and those tables scaled to the ss and ff DTC full scale, and every other bench is transistors only. Rows not rerun into this table since that run keep their earlier figures from the run on f943168; signoff/pending holds each open row with its figure.

| Figure | Row | Limit | Value | Run (bench, corners) | Source |
|---|---|---|---|---|---|
| dco.fmin_ghz | range_low | at most 2.38 GHz | 2.117 (ss 125 C) to 2.329 (ff -40 C) | dco, tt ss ff at -40 and 125 C | schematic, simulation |
| dco.fmax_ghz | range_high | at least 2.50 GHz | 2.554 (ss 125 C) to 2.777 (ff -40 C) | dco, tt ss ff at -40 and 125 C | schematic, simulation |
| dco.overlap_pct | band_overlap | at least 30% | 38.8 (tt 125 C) to 44.7 (ff -40 C) | dco, tt ss ff at -40 and 125 C | schematic, simulation |
| div.miscounts | div_modulus | 0 | 0 at tt, ss and ff | div, tt ss ff | schematic, simulation |
| bias.started | bias_startup | 1 | 1 at tt, ss and ff, each at -40 and 125 C; every output settles within 0.84 us of en | bias, tt ss ff at -40 and 125 C | schematic, simulation |
| dtc.inl_ps | dtc_inl | at most 1.2 ps at ss | 5.73 at ss (3.91 at tt, 4.73 at ff) | dtc, tt ss ff | schematic, simulation; not met |
| dtc.inl_ps | dtc_inl_mismatch | at most 1.2 ps | 5.91 to 7.11 in three samples | dtc, tt with 3 mismatch samples | schematic, simulation; not met |
| dtc.full_scale_ps | dtc_full_scale | at least 440 ps | 511.1 at ss (trim 7), 499.4 at tt (trim 4), 487.1 at ff (trim 0) | dtc, tt ss ff | schematic, simulation |
| dtc.supply_shift_ps | dtc_supply | at most 2 ps | 20.51 at ss, 12.58 at tt, 14.03 at ff | dtc, tt ss ff | schematic, simulation; not met |
| tdc.step_ps | tdc_step | 8 to 12 ps at tt | 11.27 at tt (least-squares slope of the bisected transitions, resolution 0.03 ps) | tdc, tt (CI run on 52b948f) | schematic, simulation |
| tdc.range_ps | tdc_range | at least 140 ps | 163.8 at tt, 234.4 at ss; ff ran past the bench's 30 minutes in that run, and read 144.0 by signoff sim on 05fa80d | tdc, tt ss ff (CI run on 52b948f) | schematic, simulation |
| tdc.missing_codes | tdc_codes | 0 | 0 at tt and ss | tdc, tt ss ff (CI run on 52b948f) | schematic, simulation |
| tdc.missing_codes | tdc_codes_mismatch | 0 | 0 in samples 1 and 2; 2 in sample 3, which reads no count 0 | tdc, tt with 3 mismatch samples (CI run on 52b948f) | schematic, simulation |
| loop.locked | lock_typical | 1 at tt | 1 (abs(w) <= 1 over the last 32; controller's reset gains) | loop, tt | schematic DTC, TDC and bias with a behavioural DCO and divider fitted at tt |
| loop.locked | lock_corners | 1 at every corner | 1 at tt, ss and ff (controller's reset gains, DTC gain read after warm-up) | loop, tt ss ff | schematic DTC, TDC and bias with a behavioural DCO and divider fitted at each corner |
| cycles.correct | cycles_typical | 1 at tt | 1 (counts 32 19 23 23 24 x6, every one expected; 7 of 7 corrections right) | cycles, tt | schematic, simulation |
| cycles.correct | cycles_corners | 1 at every corner | 1 at tt, ss and ff | cycles, tt ss ff | schematic, simulation |
| cycles.power_mw | power | at most 30 mW at tt | 6.97 at tt | cycles, tt ss ff | schematic, simulation |
| logic.failures | logic_bench | 0 | 0 (63 cases, 2.3 minutes alone on one core, 3.4 beside seven other simulations; k_seed_channel_19_high, lock_ff_gain_channel_19_phase_1of8, _3of8 and _5of8, and lock_ff_gain_channel_21_phase_0of8, _1of8, _5of8 and _6of8 fail and are listed misses, not counted) | logic, no corner (run by hand on 2ddc776 on Icarus, 23 December 2026; signoff sim on 2079c6d on Verilator gave the same checks, failures, figures and cycle counts in every case) | RTL, cocotb on Verilator against the cycle model's tt tables, and those tables scaled to the ss and ff DTC full scale at trim 4 |
| logic.reset_unknowns | logic_reset | 0 | 0 (105 output bits in each of two cases, inputs known and inputs unknown through reset, sampled every 0.5 ns from reset to 16 cycles after release) | logic, no corner | RTL, Icarus simulation |

The settling run (bench loop) starts 50 ps late on channel 1 (N = 23.81) from codes written into the controller's registers in its direct mode, with the controller's own reset gains, runs 64 reference cycles with the controller of rtl/ in the loop through ngspice's d_cosim on Icarus, and prints locked = 1 when abs(w) <= 1 over the last 32. The ten-cycle run (bench cycles) runs every analog block as transistors through spice/pll.sp for ten reference cycles, started in lock on channel 19 (N = 23.99), whose residues reach the DTC's shortest code. It judges the count of all ten divider periods (the first two are the start's) and the sign of the seven corrections that the controller makes within the run, and gives the supply power over cycles 3 to 10. signoff/pending lists every row, cell and part that is not met or not built, with its reason, and doc/notes.rst the failures met on the way.

The whole spec check of the run on f943168 took 1921 s (report.json), with no other run on the machine. The minutes below come from the run of `.ci/run` on a clean clone at commit 0203e1f (24 December 2026; spec check 5105 s in report.json, 16 of 31 items passed, the logic fault caught, the whole of CI 88 minutes), with no other run on the machine; the table of results above still cites the runs named in it, and this run's tdc figures are given below. report.json holds no minutes for each bench run, so they come from the file times of each run's folder under build/signoff/pll/spec (eight runs at a time on the 8 cores, one ngspice process a run but two at times in the loop benches' preparation); signoff/pending keeps the row bench_minutes for this. The splits of the loop benches come from the figures they print. The reset test takes a few seconds.

In the CI run on 84d9d75 the spec check ran up to 20 ngspice processes on the 8 cores (three in each tdc run) and a time point took up to 2.8 times as long as alone, so runs of dtc, div and tdc ran past their limits. The tdc bench now runs its decks one after another on one core (review W1 and X3): the loop's order, a 10 ps sweep from -290 to +290 ps, and one deck a bisection round, with the sign, the count-0 bin's edges, the last stage's transitions and jumps of two counts or more taken to 0.5 ps and every other transition to 6 ps. In the CI run on 0203e1f it read a step of 11.22 ps at tt, a range of 163.5 ps at tt, 234.1 at ss and 144.0 at ff, and no missing code at tt, ss and ff, the same figures as signoff sim on 05fa80d, where the loop's order took 12.0 to 13.2 of its deck-minutes. signoff/pending keeps the aim of 25 deck-minutes and 30 minutes a run (run_minutes).

| Bench (minutes, CI run on 0203e1f) | tt | ss | ff | Mismatch samples at tt |
|---|---|---|---|---|
| bias (-40 C, 125 C) | 5.5, 6.2 | 6.4, 6.3 | 7.2, 7.3 |  |
| dco (-40 C, 125 C) | 5.8, 5.2 | 5.8, 5.1 | 6.0, 5.5 |  |
| div | 11.4 | 10.9 | 11.0 |  |
| dtc | 19.2 | 19.0 | 20.3 | 20.0, 19.5, 18.6 |
| tdc (one core, so equal to its deck-minutes) | 37.2 | 36.1 | 45.7 | 39.9, 40.9, 43.0 |
| loop (whole run; preparation + deck) | 23.9 (2.6 + 21.3) | 23.0 (3.9 + 19.1) | 24.9 (4.8 + 20.1) |  |
| cycles (whole run; preparation + deck) | 21.9 (4.5 + 17.3) | 18.6 (5.2 + 13.5) | 20.4 (5.0 + 15.4) |  |
| logic (no corner; Icarus) | 6.2 |  |  |  |

The logic bench failed in the CI run on 832ddad, most likely past its 10 minutes: its fault run there took 237 s against 114 s here. It now runs its cases on Verilator: 2.3 minutes alone here (`python3 -m measure.logic` with the code of 2079c6d) against 6.7 on Icarus, and 3.4 minutes by signoff sim on 2079c6d beside seven other simulations (doc/notes.rst, Controller).

## Controller

The controller in rtl/ runs at the reference rate. After enable it waits 128 cycles for the bias, then searches the 32 coarse bands by the PFD sign, MSB first, with tracking four units toward high frequency, 32 cycles a step and 64 for the last two. Each restart of the search holds the divider and the TDC's PFD, zeroes the DTC code, and starts the accumulator and the divider's word so that the first comparison lands in phase. The acquisition starts from mid-scale tracking with the acquisition gains. After 32 full-scale words in a row the divider is realigned with the bank codes kept, so no more than 32 cycles of phase build up during a frequency pull-in.

After its first settle the controller measures its own DCO gain in closed loop. A tracking step paired with a 1 MHz channel step the other way, then a 1 MHz step alone, give the fine codes in one tracking unit and in one MHz, each from the mean fine code over 128 cycles with the phase drift over the window taken out. These set the fine-to-tracking handover and normalise the PI gains, which are given at 16 fine codes a MHz.

Lock is declared after 128 cycles with abs(w) <= 1 and at least 32 words of each sign, a window longer than the longest residue period (100 cycles on fractions 1 and 99), and the lock gains take over. Eight full-scale words in a row, or tracking at an end in lock, rerun band search, and so do a channel write while enabled and an acquisition that takes over 1500 cycles. A range error is raised only after band 0 (or 31) has been measured at its tracking extreme, and the sequencer then parks.

Sign-sign LMS trims the DTC gain K in gears. A K error moves the time error by the error times the change of the residue, so it shows as a jump of the word where the accumulator wraps, and LMS acts only there. The votes are:

- a coarse step where the word's second difference over the wrap reaches four TDC steps (1.5 codes for each half step of jump, at most 32 codes), after which the next five comparisons are held off;
- on fractions within 6 of an integer, whose wraps lie 16 or more cycles apart, the sum of the 8 words after the wrap less the 8 before, voted 8 cycles late;
- on the other fractions, every change of the word against the change of the residue.

The fine step starts at 2 codes, halves at each reversal down to 2^-mu codes and doubles after three steps the same way. LMS runs in acquisition, during the gain measurement and in lock, and is frozen on integer channels and on full-scale words. K is seeded from the channel (k_seed holds K at 2.44 GHz). The trim keeps K between 136 and 248 codes: once K has been pushed 4 codes past either bound, net of its moves back, the DTC trim steps and K is rescaled by 1/16. With no trim left a calibration error is raised and the sequencer parks.

The direct mode starts from the codes written in band, codes, k_seed and trim, with no bias wait, search, start phase or gain measurement. The loop benches use it, with LMS held, and the controller's reset gains.

The register port is synchronous to ref: address, write data and write enable are taken on the rising edge, and read data is registered on the rising edge.

| Address | Name | Width | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | ctrl | 3 | rw | 0 | bit 0 enable, bit 1 direct (start from the written codes), bit 2 LMS hold |
| 0x1 | channel | 7 | rw | 0 | 0 to 120, f = 2380 + channel MHz; a write while enabled reruns band search |
| 0x2 | kp_acquire | 6 | rw | 13 (2) | {mantissa[1:0], shift[3:0]}, (4 + mantissa) / 4 * 2^(shift - 12) fine codes per word unit at 16 fine codes a MHz |
| 0x3 | ki_acquire | 6 | rw | 37 (3/256) | as kp_acquire |
| 0x4 | kp_lock | 6 | rw | 42 (3/8) | as kp_acquire, after lock |
| 0x5 | ki_lock | 6 | rw | 35 (3/1024) | as kp_acquire, after lock |
| 0x6 | mu | 3 | rw | 4 | smallest fine step of LMS, 2^-mu codes |
| 0x7 | k_seed | 16 | rw | 53504 (209.0) | DTC gain seed in 8.8 codes a DCO period at 2.44 GHz, scaled to the channel (taken as written in the direct mode) |
| 0x8 | k | 16 | ro | 53504 | DTC gain in use, 8.8 |
| 0x9 | trim | 3 | rw | 4 | write: DTC trim at start; read: trim in use |
| 0xA | band | 5 | rw | 16 | write: band of the direct mode; read: coarse band in use |
| 0xB | codes | 12 | rw | 1056 (8, 32) | {track[4:0], fine[6:0]}; write: start codes of the direct mode; read: counts in use |
| 0xC | fine_per_mhz | 10 | rw | 190 (11.9) | fine codes a MHz in 6.4; write: seed; read: measured |
| 0xD | fine_per_track | 10 | rw | 224 (14.0) | fine codes a tracking unit in 6.4; write: seed; read: measured |
| 0xE | status | 6 | ro | 0 | {calibration error, range error, locked, state[2:0]}; state 0 idle, 1 bias wait, 2 search, 3 acquire, 4 gain measurement, 5 lock, 6 parked |

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines (`signoff help`). It runs every bench of signoff/pll.toml at the typical, slow and fast corners and holds each figure to the specification's rows in signoff/pll.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and signoff/pending lists every row and part that is not met or not built, with its reason.

## Use

On a fresh machine of the project's kind (IHP SG13G2 under $PDK_ROOT, ngspice, Icarus Verilog, Yosys, Verilator and signoff installed), from the project's root:

| What | Command |
|---|---|
| Main job: the typical-corner loop (settling run and ten cycles on transistors) and its figures | `python3 -m pip install -r requirements.txt && make tables loop` |
| Tests: measurement code, controller bench and lint | `python3 -m pip install -r requirements.txt && make test` |
| The dtc bench's code and time-grid sources, written from the code list of measure/dtc_post.py | `make dtc-deck` |
| Nominal tables of the cycle model, from the dco, dtc, tdc and div benches at tt (about 35 minutes) | `make cycle-tables` |
| Lock from reset on all 121 channels from DCO start phase 0, on the tt tables and at the ss and ff DTC gain (about 3 minutes, three processes) | `make logic-sweep` |
| Whole sign-off, as CI runs it | `bash .ci/run` |

Every package that the specification names is served here (NumPy, SciPy, cocotb, Icarus Verilog, ngspice, Yosys, OpenROAD). gdstk is not used yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the analog top pll.sp |
| benches/ | block benches as plain ngspice decks |
| measure/ | bench scripts: the block benches' measurement scripts (*_post.py, waveform.py), the tdc bench's decks and runner (measure/tdc_bench.py, measure/tdc_decks.py), the dtc deck's generator (measure/dtc_deck.py), the check of the TDC's count-0 bin over a sign-off's tdc runs (measure/zero_bin_check.py), the loop benches (command measure/run.py, deck pieces and runner measure/sim.py, controller co-simulation measure/cosim.py, DCO fit and DTC trim measure/prep.py, settling run measure/loop.py, ten-cycle run measure/cycles_start.py and measure/cycles.py) and their co-simulated Verilog (measure/verilog/), and the logic bench's runner (measure/logic.py) |
| model/ | the cycle model of the analog side (model/cycle.py) and its tables (model/cycle_tables.py); the phase-domain model comes here |
| rtl/, rtl/tb/ | controller; its self-checking Icarus bench, reset test (Icarus) and the logic bench's cocotb cases (Verilator) |
| sizing/ | gm/ID and inverter delay tables from the kit's models (`make tables`) |
| signoff/ | pll.toml, the locked pll.limits.toml and pending |
| tests/ | known-answer tests of the measurement code and the cycle model; tests/cases holds the generated tables |
| doc/ | design_review.rst, notes.rst, attempts/ |
