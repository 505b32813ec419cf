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

Every analog block is a hand-written ngspice subcircuit in spice/, on the kit's devices, with the reason for each size beside the device. The controller is in rtl/. The loop benches and the measurement code are in model/.

## Results

Every figure below comes from one whole run of `signoff run signoff/pll.toml` on a clean clone of the project (`.ci/run` on commit b117cdc, 21 December 2026, before these figures were written in), from simulations of the schematics: no layout is drawn yet, so nothing is extracted, and nothing comes from the phase-domain model, which is not built yet. Nothing here is an estimate. The loop bench simulates the DTC, TDC and bias as transistors with the DCO and divider as a behavioural phase integrator fitted to them at the same corner; every other bench is transistors only. The reset test (bench logic) came in after that run; its figure is from `signoff sim` of the bench on the commit that added it.

| Figure | Row | Limit | Value | Run (bench, corners) | Source |
|---|---|---|---|---|---|
| dco.fmin_ghz | range_low | at most 2.38 GHz | 2.119 (ss 125 C) to 2.331 (ff -40 C) | dco, tt ss ff at -40 and 125 C | schematic, simulation |
| dco.fmax_ghz | range_high | at least 2.50 GHz | 2.555 (ss 125 C) to 2.774 (ff -40 C) | dco, tt ss ff at -40 and 125 C | schematic, simulation |
| dco.overlap_pct | band_overlap | at least 30% | 38.9 (tt 125 C) to 46.3 (ff -40 C) | dco, tt ss ff at -40 and 125 C | schematic, simulation |
| div.miscounts | div_modulus | 0 | 0 at tt, ss and ff | div, tt ss ff | schematic, simulation |
| bias.started | bias_startup | 1 | 1 at tt, ss and ff, each at -40 and 125 C | bias, tt ss ff at -40 and 125 C | schematic, simulation |
| dtc.inl_ps | dtc_inl | at most 1.2 ps at ss | 7.00 at ss (6.32 at tt, 5.79 at ff) | dtc, tt ss ff | schematic, simulation; not met |
| dtc.inl_ps | dtc_inl_mismatch | at most 1.2 ps | 7.87 to 8.47 in three samples | dtc, tt with 3 mismatch samples | schematic, simulation; not met |
| dtc.full_scale_ps | dtc_full_scale | at least 440 ps | 492.7 at ss (trim 6), 497.7 at tt (trim 3), 498.4 at ff (trim 0) | dtc, tt ss ff | schematic, simulation |
| dtc.supply_shift_ps | dtc_supply | at most 2 ps | 21.17 at ss, 12.93 at tt, 11.62 at ff | dtc, tt ss ff | schematic, simulation; not met |
| tdc.step_ps | tdc_step | 8 to 12 ps at tt | no figure: the bench fails while ib_tdc rises 11.8% over the sweep (its sweep read 12.68) | tdc, tt | schematic, simulation; not met |
| tdc.range_ps | tdc_range | at least 140 ps | no figure: ib_tdc drifts at tt and ff (sweeps read 182.1 and 144.6), and at ss the negative side never reaches its last code by 282 ps | tdc, tt ss ff | schematic, simulation; not met |
| tdc.missing_codes | tdc_codes, tdc_codes_mismatch | 0 | no figure while ib_tdc drifts (the sweeps at tt, ff and in the three samples read no missing code) | tdc, tt ss ff, tt with 3 mismatch samples | schematic, simulation; not met |
| loop.locked | lock_typical | 1 at tt | 1 (settled in 19 cycles, abs(w) <= 1 over the last 32) | loop, tt | schematic DTC, TDC and bias with a behavioural DCO and divider fitted at tt |
| loop.locked | lock_corners | 1 at every corner | 1 at tt, ss and ff (settled in 19, 18 and 15 cycles) | loop, tt ss ff | schematic DTC, TDC and bias with a behavioural DCO and divider fitted at each corner |
| cycles.correct | cycles_typical | 1 at tt | 1 (counts 32 20 23 23 24 x6, every one expected; 7 of 7 corrections right) | cycles, tt | schematic, simulation |
| cycles.correct | cycles_corners | 1 at every corner | 1 at tt, ss and ff | cycles, tt ss ff | schematic, simulation |
| cycles.power_mw | power | at most 30 mW at tt | 7.21 at tt (6.48 at ss, 8.00 at ff) | cycles, tt ss ff | schematic, simulation |
| logic.reset_unknowns | logic_reset | 0 | 0 (105 output bits in each of two cases, inputs known and inputs unknown through reset, sampled every 0.5 ns from reset to 16 cycles after release) | logic, no corner (RTL) | RTL, Icarus simulation (signoff sim on 87e8231) |

The settling run (bench loop) starts 50 ps late on channel 1 (N = 23.81) from preset codes, runs 64 reference cycles with the controller of rtl/ in the loop through ngspice's d_cosim on Icarus, and prints locked = 1 when abs(w) <= 1 over the last 32. The ten-cycle run (bench cycles) runs every analog block as transistors through spice/pll.sp for ten reference cycles, started in lock on channel 19 (N = 23.99), whose residues reach the DTC's shortest code. It judges the count of all ten divider periods (the first two are the start's) and the sign of the seven corrections that the controller makes within the run, and gives the supply power over cycles 3 to 10. signoff/pending lists every row, cell and part that is not met or not built, with its reason, and doc/notes.rst the failures met on the way.

The whole spec check of that run took 3648 s (report.json). report.json holds no minutes for each bench run, so the minutes below come from the file times of each run's folder under build/signoff/pll/spec (one core a run, eight runs at a time, and up to two ngspice processes in the loop benches' preparation); signoff/pending keeps the row bench_minutes for this. The loop's split comes from the figures it prints. During that run three design runs of up to two ngspice processes each shared the machine (load average 13 to 18 on 8 cores), so these minutes are longer than on a machine that runs CI alone. The reset test takes a few seconds.

| Bench | tt | ss | ff | Mismatch samples at tt |
|---|---|---|---|---|
| bias (-40 C, 125 C) | 2.5, 2.6 | 2.8, 2.7 | 3.9, 4.0 |  |
| dco (-40 C, 125 C) | 3.1, 2.4 | 2.9, 2.4 | 3.4, 2.7 |  |
| div | 4.9 | 4.5 | 5.1 |  |
| dtc | 24.1 | 21.7 | 24.9 | 22.0, 24.4, 24.4 |
| tdc | 23.1 | 22.2 | 20.6 | 20.4, 20.7, 21.0 |
| loop (preparation + deck) | 21.1 (3.5 + 17.6) | 20.2 (3.3 + 17.0) | 21.0 (3.0 + 18.0) |  |
| cycles (preparation, whole run) | 3.6, 20.4 | 2.4, 15.9 | 3.6, 18.3 |  |

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines (`signoff help`). It runs every bench of signoff/pll.toml at the typical, slow and fast corners and holds each figure to the specification's rows in signoff/pll.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and signoff/pending lists every row and part that is not met or not built, with its reason.

## Use

On a fresh machine of the project's kind (IHP SG13G2 under $PDK_ROOT, ngspice, Icarus Verilog, Yosys, Verilator and signoff installed), from the project's root:

| What | Command |
|---|---|
| Main job: the typical-corner loop (settling run and ten cycles on transistors) and its figures | `python3 -m pip install -r requirements.txt && make tables loop` |
| Tests: measurement code, controller bench and lint | `python3 -m pip install -r requirements.txt && make test` |
| Whole sign-off, as CI runs it | `bash .ci/run` |

Every package that the specification names is served here (NumPy, SciPy, Icarus Verilog, ngspice, Yosys, OpenROAD). cocotb and gdstk are not used yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the analog top pll.sp |
| benches/ | block benches as plain ngspice decks |
| model/ | measurement scripts of the benches, the loop benches (model/run.py) and their co-simulated Verilog |
| rtl/, rtl/tb/ | controller and its self-checking bench |
| sizing/ | gm/ID and inverter delay tables from the kit's models (`make tables`) |
| signoff/ | pll.toml, the locked pll.limits.toml and pending |
| tests/ | known-answer tests of the measurement code |
| doc/ | design_review.rst, notes.rst, attempts/ |
