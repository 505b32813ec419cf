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

The figures below are from simulations of the schematics (no layout is drawn yet), each from the bench and corner named. "signoff run" marks a figure from a whole run of this configuration that was stopped before its last benches, "signoff sim" one bench run through signoff, and "hand run" the same bench deck run outside signoff, with its record in doc/attempts. Nothing here comes from the phase-domain model, which is not built yet, and nothing is an estimate.

| Figure | Row | Limit | Value | Run | Source |
|---|---|---|---|---|---|
| dco.fmin_ghz | range_low | at most 2.38 GHz | 2.120 (ss 125 C) to 2.333 (ff -40 C) | dco, every corner at -40 and 125 C, signoff run | schematic, simulation |
| dco.fmax_ghz | range_high | at least 2.50 GHz | 2.554 (ss 125 C) to 2.773 (ff -40 C) | dco, every corner at -40 and 125 C, signoff run | schematic, simulation |
| dco.overlap_pct | band_overlap | at least 30% | 40.8 (tt 125 C) to 54.0 (ff -40 C) | dco, every corner at -40 and 125 C, signoff run | schematic, simulation |
| div.miscounts | div_modulus | 0 | 0 at tt, ss and ff | div, signoff sim | schematic, simulation |
| bias.started | bias_startup | 1 | 1 at tt, ss and ff, each at -40 and 125 C | bias, signoff sim | schematic, simulation |
| dtc.inl_ps | dtc_inl | at most 1.2 ps at ss | 7.40 at ss, 5.91 at tt, 6.58 at ff | dtc, hand runs at ss and tt (attempt 2), signoff sim at ff | schematic, simulation; not met |
| dtc.full_scale_ps | dtc_full_scale | at least 440 ps | 490.1 at ss, 497.2 at tt, 500.4 at ff | dtc, hand runs at ss and tt (attempt 2), signoff sim at ff | schematic, simulation |
| dtc.supply_shift_ps | dtc_supply | at most 2 ps | 21.0 at ss, 11.6 at tt, 7.96 at ff | dtc, hand runs at ss and tt (attempt 2), signoff sim at ff | schematic, simulation; not met |
| tdc.step_ps | tdc_step | 8 to 12 ps at tt | 13.57 | tdc at tt, signoff sim | schematic, simulation; not met |
| tdc.range_ps | tdc_range | at least 140 ps | 203.5 at tt; at ss the count reaches only 9 by 199 ps; ff has no operating point | tdc at tt, ss and ff, signoff sim | schematic, simulation; not met at ss and ff |
| tdc.missing_codes | tdc_codes, tdc_codes_mismatch | 0 | 0 at tt and in mismatch sample 1; samples 2 and 3, ss and ff give no count | tdc at tt with 3 samples, ss and ff, signoff sim | schematic, simulation; not met |
| loop.locked | lock_typical | 1 at tt | no figure: the settling run needs over an hour | loop, hand runs of 12 to 25 cycles | schematic DTC, TDC and bias with a behavioural DCO and divider; not met |
| cycles.correct, cycles.power_mw | cycles_typical, power | 1; at most 30 mW at tt | no figure: the alignment pass ran over its 15 minutes | cycles at tt, ss and ff, signoff sim | schematic; not met |

The settling run was run outside signoff, through the functions of model/run.py, for 12 to 25 reference cycles at tt, with the start 100 ps late: the words fell from 21 towards 7 within 12 cycles, and in an earlier 25-cycle run with the first TDC they reached +-1 within 15 cycles. Those runs took 20 to 26 seconds of CPU a reference cycle on a loaded machine, so the 200 cycles of the bench do not fit its 30 minutes. signoff/pending lists this and every other row, cell and part that is not met or not built.

No whole `signoff run` finished in the session that built these blocks, so report.json holds no bench minutes yet. The minutes of single runs, from `signoff sim` and from the hand runs, were: bias 1.6 to 2.5, dco 3 to 4 (two temperatures at once), div 4.4 to 4.7, dtc 20 to 30, tdc 16 to 20, and over 30 for loop and cycles, which stop at their limits.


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
