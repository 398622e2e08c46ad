# Column model

model/macsum_model.sv is a real-number SystemVerilog model of the column (ports as column/column.sp: CLK, WR,
DC, DR, RD, X[15:0], R[15:0], T[5:0], DEC). You use it where a transistor run is too long: the logic's bench,
the yield over 10,000 mismatch samples, and the long records below. Its parameters come from block simulations
at the corner you run; the model has no defaults.

## Equations

- Bitlines. The four bitlines (BLB_C, BL_C, BLB_R, BL_R) start each operation at VDD + dv0 and, during the
  word-line pulse of width t_wl, follow C dV/dt = I. C is the 4 x 4 capacitance matrix (ground and coupling
  capacitances). A fired cell whose node on a bitline's side is 0 draws i_one(V) from it; a fired cell whose
  node there is 1 feeds it i_zero(V) (the load of fired zero cells). Each cell's current carries its own
  mismatch factor. The model integrates with the midpoint rule (16 steps by default).
- History. A write pulls BLB_C (DC = 1) or BLB_R (DR = 1) to ground, and with it the sense amplifier's input
  gate on that side; when the bitline is precharged again, that gate kicks the input pair's common source up
  (about 0.2 V at tt), and the source is still settling at the next compute: the pair sits deeper in weak
  inversion and the bitlines see another C and dv0 (about 4 mV lower at count 1 at tt). The model keeps one set
  of C and dv0 for each history: w0 after a compute or a write that pulls neither BLB low, w1 after a write with
  DC = 1 only, w2 with DR = 1 only, w3 with both. A compute uses the set of the operation before it. The sets
  are measured with the benches' 8 ns clock; a longer clock leaves the source more time to settle.
- Sense amplifier. DEC = 1 when V(INP) - V(INN) < offset, INP = BLB_C, INN = BLB_R (compute) or BL_C (read,
  RD = 1), offset = off0 + (T - 32) lsb + shift (VDD - Vcm) / drop15, Vcm the inputs' mean, drop15 the
  common-mode drop at count 15. off0 is the offset at code 32 and count 0; shift is its move from count 0 to
  count 15, the part that the calibration at count 0 cannot see.
- Cycle. At CLK rise, WR = 1 stores DC and DR in the fired rows of each column; otherwise DEC changes 1 ns
  after CLK rise and holds until the next decision.

## Parameters (benches/model.py writes them; lines `name = value`)

| name | what | block simulation |
|---|---|---|
| t_wl_ns | word-line pulse, 50 % to 50 % | timing block, 32 word-line drivers with their row inputs from kit inverters, second cycle of the 8 ns clock |
| i_one_k, i_zero_k (uA), n_v, v_step | cell current at bitline VDD - k v_step: charge from CLK rise to SAE rise over t_wl | the same deck, 15 cells storing 1 and 15 storing 0 on bitlines held at their levels |
| c_ab (fF), dv0_a_mv | capacitance matrix; bitline at sense time with no row fired (history w0) | five copies of column/column.sp with the bitlines as ports, first cycle a compute with no row fired; in the second cycle current pulses over the word-line window out of four copies: both BLB 8 cells' charge; BLB_C 9 and BLB_R 7; BL_C 8; BL_R 8; moves read at SAE rise against the fifth, K = -M P^-1 |
| c_wN_ab (fF), dv0_wN_a_mv | the same after a write (N = 1: DC = 1, DR = 0; 2: DC = 0, DR = 1; 3: both) | the same five copies with a write of that data in the first cycle (WR from a kit inverter, falling 0.53 ns after CLK fall as in the step deck); four decks, two ngspice processes at a time |
| sa_offset_mv, sa_lsb_mv, sa_shift_mv, sa_drop15_v | offset at code 32; trim step ((off(63) - off(0)) / 63); move from count 0 to 15 | sense amplifier alone, benches/offset.py's bench, nominal devices |
| sigma_cell, sigma_offset_mv, sigma_shift_mv | mismatch sigmas (needed only with a seed) | benches/model_yield.py, under the kit's mismatch library |

## Plusargs

| plusarg | effect |
|---|---|
| +model_params=PATH | the parameter file; a missing file, a missing or repeated name or a garbled line stops the run ($fatal) |
| +model_seed=N | draws each cell's current factor and the sense amplifier's off0 and shift; without it, nominal devices |
| +model_sa_offset_mv=X | sets off0 to X mV at start-up (for a logic bench that needs a known offset); the shift stays |
| +model_steps=N | integration steps (16; 8 moves count 16 by 0.02 mV against 256) |

A bench can also call these tasks:
- `set_offset_mv(mv)`: sets off0 to mv (mV) at run time, until the next call or `draw_mismatch`; the shift
  stays (rtl/tests/tb_logic.sv moves the offset this way at every search);
- `draw_mismatch(seed)`, `sense(...)` and `decide_at(...)` (model/tb_yield.sv does); `sense` and `decide_at`
  use the history of the last clocked operation (w0 in a bench that never clocks the model).

## Benches

- `model` (signoff/macsum.toml, row model_agreement at tt): the parameters above, then the model for counts 0
  to 16 as the step deck runs them (model/tb_counts.sv) against benches/step.sp on the transistors. It prints
  bl_error_mv, the worst |model - transistors| of BLB_C and BLB_R at sense time, and each count's error.
  `make model-tt` runs it alone (about 12 minutes; two ngspice processes during the capacitance decks).
- `yield` (row yield, stretch, ss_hot): see below. `make yield-sim`.
- `make model-test`: the tests of both benches and of the model in Icarus (about 15 s).

## Results

Model bench at tt (`signoff sim signoff/macsum.toml model --corner tt`, working run of 2026-12-25, sense
amplifier and precharge extracted, the other leaves schematic; 12.4 minutes, 19.4 CPU-minutes): bl_error_mv =
6.75 against 3 (row model_agreement missed; 7.69 before the capacitance deck drew charge out of both BLB together,
12.17 before the model kept the write's history). The model's bitlines lie above the transistors' at every
count: BLB_C / BLB_R 1.33 / 1.10 mV at count 0, 1.79 / 1.18 mV at count 1, 3.54 / 3.22 mV at count 8, 6.75 /
6.63 mV at count 16, about 0.34 mV more a count. Parameters at tt: t_wl = 433 ps, C(BLB_C) = 120.9 fF (it
carries the sense amplifier's input; BL_C 77.7 fF), BL-BLB coupling 5.8 fF, BLB_C-BLB_R 7.0 fF (the input pair's
common source follows the pair's common mode: a move of both BLB together sees 113.9 fF, 114.8 fF after a write
that pulls one BLB low); dv0 of BLB_C 18.1 mV after a compute, 14.5 mV after a write that pulls one BLB low.
Of the rest, scratch runs at tt put 0.6 to 1.3 mV on the step deck's 50 ps time step (the model's decks run at
5 ps) and about 1 % a step after a write: in the column, 8 + 8 fired cells draw the BLB pair 1.9 % further than
an ideal pulse of the parameter deck's charge (0.6 % of it the longer pulse with fewer rows fired, the rest not
found yet; the word lines' lift of the bitlines does not change the capacitance); the pulse's dependence on the number of fired rows (435 ps with 16 rows fired, 433 ps
with 30) is not in the model either. doc/design_notes.md has the runs.

Planted fault long_access_blb (tests/faults/long_access_blb.patch, row step): with the BLB-side access device
6 um long, the step bench at ss_hot printed min_step_mv = 0.13 (the compute column's writes of 1 failed;
the reference column alone, cells set by .ic, 8.41 mV), against 16.74 mV on the clean design in the same kind of
run (working runs of 2026-12-25, extracted sense amplifier and precharge).

## Yield

benches/model_yield.py (bench `yield`, stretch row at ss_hot) takes the nominal parameters as the model bench
does, then the sigmas from block simulations under the kit's mismatch library at the corner:
- sigma_cell: 128 cells (4 groups of 32, each group a timing block and 32 word-line drivers, bitlines held at the
  count-8 level, seed 7001), each cell's charge against its group's mean (the group's pulse is shared by both
  columns, so it cancels in a decision), pooled;
- sigma_offset_mv, sigma_shift_mv: 8 samples of the sense amplifier (seeds 7101 to 7108, benches/offset.py's
  bench, one ngspice process each, two at a time): offset at code 32, the search, the residual at counts 0 and
  15; the shift is the residual at count 15 less that at count 0.
The model (model/tb_yield.sv) then runs 10,000 samples (seeds 1 to 10,000): each calibrates and decides S = T - 1
and T + 1 for T = 1..15 over three row patterns (x all ones with 16 - S zero cells fired; x = w; random weights
with some zero cells fired), 90 decisions a sample.

CI run of 4629b3f (2026-12-25, extracted sense amplifier and precharge; model figures): yield_pct = 99.93
(7 samples of 10,000 with a wrong decision, 26 wrong decisions in all, least margin -1.74 mV); sigma_cell 3.91 %
(the cell with its own word-line driver, after the row driver was cut for energy), sigma_offset 5.40 mV,
sigma_shift 1.97 mV. An earlier working run, before the row driver's cut and the model's attempts 2 and 3, gave
99.96 % (4 samples, sigma_cell 3.68 %). The sense amplifier's sigmas rest on 8 samples only (the standard error
of a sigma from 8 samples is about a quarter of it), and the model misses its agreement row (above): read the
yield as the model's, not yet the column's.

## Long records

`make model-linearity` (every P and S, parameters of `make model-tt`) and `make model-calibration` (the search
over 100,000 mismatch samples, parameters of `make yield-sim`) run the model (model/tb_records.sv) and write their
sections below, failures too. The records below are model figures from the parameters of the working runs above
(linearity: the model bench at tt; calibration: the yield bench at ss_hot). In the calibration record, 22.6 % of
the samples end above 3 mV at count 0 or 15, mostly through the shift over common mode; the offset bench gave 7 of
40 extracted samples above 3 mV at ss_hot (CI run of d3b5aa9, row residual_offset, open).

<!-- record linearity -->
### Linearity (`make model-linearity`, model)
Parameters: model parameters at tt, 1.2 V, 27.0 C, from block simulations (benches/model.py), nominal devices.

| P | least step (mV) | largest step (mV) | INL (counts) |
|---|---|---|---|
| 2 | 20.54 | 20.56 | 0.000 |
| 3 | 20.52 | 20.57 | 0.001 |
| 4 | 20.49 | 20.57 | 0.003 |
| 5 | 20.46 | 20.57 | 0.004 |
| 6 | 20.43 | 20.57 | 0.006 |
| 7 | 20.40 | 20.58 | 0.009 |
| 8 | 20.38 | 20.58 | 0.012 |
| 9 | 20.34 | 20.58 | 0.015 |
| 10 | 20.31 | 20.59 | 0.019 |
| 11 | 20.28 | 20.59 | 0.023 |
| 12 | 20.24 | 20.60 | 0.029 |
| 13 | 20.20 | 20.60 | 0.034 |
| 14 | 20.16 | 20.61 | 0.041 |
| 15 | 20.12 | 20.62 | 0.049 |
| 16 | 20.08 | 20.63 | 0.057 |

Least decision margin over P, T = 1..15, S = T +- 1: 8.10 mV (P = 16, T = 1, S = 2), nominal devices.
<!-- end linearity -->

<!-- record calibration -->
### Calibration (`make model-calibration`, model)
Parameters: model parameters at ss_hot, 1.0 V, 85.0 C, from block simulations (benches/model_yield.py): nominal devices; sigma_cell from 128 cells (seed 7001), the sense amplifier's sigmas from 8 samples (seeds 7101..7108).

100000 mismatch samples (seeds 1..100000): offset after trim at most 6.09 mV at count 0 and 9.95 mV at count 15; 22639 samples above 3 mV at either; codes 0 to 63, 44 at 0 or 63.
<!-- end calibration -->
