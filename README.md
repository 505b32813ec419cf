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

RESULTS_TABLE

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
