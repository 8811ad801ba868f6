# ASHREF real-number model

ashref_vref.sv models VREF of the whole IP as a function of supply, temperature, trim tap and enable. It follows the beta multiplier's own equation, so every term is a block's physics with its parameters taken from transistor-level runs at one corner:

V_REF = V_TN + (2 / (R · β1)) · (1 − 1/√K) + OFFSET + OFFSET_TC · ΔT + LINE · (vdd − VDD_REF)

and the core's branch current (output icore) is I = (2 / (R² · β1)) · (1 − 1/√K)², with ΔT = T − 27 °C and T0 = 300.15 K.

- V_TN(T) = VTN_27 + VTN_SLOPE · ΔT + VTN_CURVE · ΔT², the square-law threshold of M1 at midscale.
- β1(T) = BETA_27 · (T/T0)^−(MOBILITY_EXP + MOBILITY_CURVE · ln(T/T0)), the current factor of M1 at midscale.
- R(code, T) = SHEET_27 · L / WIDTH_UM · (1 + TC1 · ΔT + TC2 · ΔT²) + HEAD_27 · n · (1 + HEAD_TC · ΔT) + SWITCH · (1 + SWITCH_TC · ΔT), where L is R0_UM plus the ladder segments SEGMENT_UM[code..30] and n counts the segments (R0_SEGMENTS for R0, one for each ladder segment).
- Away from midscale, M1 runs at another inversion level, so the square-law threshold and current factor move. With x = ln(R(MIDSCALE, T) / R(code, T)), V_TN gains (T/T0) · (VTN_INVERSION · x + VTN_INVERSION2 · x²) and β1 is multiplied by exp(BETA_INVERSION · x + BETA_INVERSION2 · x²). Both terms are zero at midscale.

The code is the highest closed tap of sel[31:0]. VREF and icore are 0 while no tap is closed.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| vdd | input | real, V | supply |
| temp_c | input | real, °C | temperature |
| en | input | logic | enable |
| sel[31:0] | input | logic | one-hot taps from the trim decoder |
| vref | output | real, V | buffered reference |
| icore | output | real, A | one branch of the core |

## Start-up

VREF and icore are 0 while en is low or vdd is below VDD_FLOOR. When en rises, or the supply passes VDD_FLOOR with en high, they stay at 0 for STARTUP_NS and then take their value. A fall of en or of the supply during that time restarts the count, so a cut-short start-up never lands. VDD_FLOOR is the lowest supply at which the core's VGN stays within 1% of its value at the corner's supply, in a DC sweep downwards from 1.32 V. Note that a start-up of the transistors from a slow supply ramp also depends on the ramp, which the model does not describe.

## Parameters

The model bench (benches/model_run.py, the bench named model in signoff/ashref.toml) sets every parameter at one corner from the block runs below, writes them to model.params and model_params.svh in its run folder, and compiles the model with them. The defaults in ashref_vref.sv are those of the typical corner, for benches that pass no parameters.

| Parameter | Unit | Set by |
|---|---|---|
| VTN_27, VTN_SLOPE, VTN_CURVE | V, V/K, V/K² | core with its ladder at midscale at 85, 58.75, 32.5, 6.25 and −20 °C. At each temperature V_TN = V_GS1 − R · I / (1 − 1/√K), with V_GS1 = VGN, I read at RB and R = V(rtop) / I, then a quadratic fit |
| BETA_27, MOBILITY_EXP, MOBILITY_CURVE | A/V², 1, 1 | same runs, β1 = 2 (1 − 1/√K)² / (R² · I), then a quadratic fit of ln β1 against ln(T/T0) |
| VTN_INVERSION, VTN_INVERSION2, BETA_INVERSION, BETA_INVERSION2 | V, V, 1, 1 | core with its ladder at codes 0, 8, 24 and 31 at the same temperatures, against midscale |
| K | 1 | units of M2 over units of M1 in the core's schematic (16 over 2) |
| SHEET_27, HEAD_27, SWITCH | Ω per square, Ω, Ω | the ladder alone at every code, fed with the core's current. At each temperature its resistance is fitted as length, segment count and one closed tap |
| HEAD_TC, SWITCH_TC | 1/K | the same fits against temperature |
| TC1, TC2 | 1/K, 1/K² | R0 and the ladder at midscale, each measured whole, less their heads and switch |
| WIDTH_UM, SEGMENT_UM | µm | the ladder's netlist |
| R0_UM, R0_SEGMENTS | µm, 1 | R0 = (V(rtop) − V(RB)) / I at 27 °C from the core run, as a length of the ladder's rppd. The segment count is read from the core's extracted netlist |
| OFFSET, OFFSET_TC | V, V/K | buffer and bias outputs alone, fed with the core run's VGN, VGP and VCP at each temperature |
| LINE | V/V | slope of the core's VGN and of the buffer's offset over 1.08 to 1.32 V at the corner's temperature |
| VDD_REF | V | the corner's supply |
| VDD_FLOOR | V | core at midscale, DC sweep of the supply from 1.32 V down to 0.6 V |
| STARTUP_NS | ns | whole IP at midscale, transient from EN rising to VREF within 1% of its final value |

Every block run uses the extracted blocks, as every bench of signoff/ashref.toml does: the core from signoff, and the ladder, the buffer and the bias outputs from `make extracted`. Each core point is checked to be live (VREF above 0.3 V and a quarter of the typical R0 drop). The parameters of the three corners are in runs/model/params_CORNER.txt.

## Running it

You run the model bench at one corner with

```
signoff sim signoff/ashref.toml model --corner typical --samples 0
```

It prints r0_kohm (R0 at 27 °C), icore_ua (the core's branch current at midscale, 27 °C), vtn27_mv, offset_mv, startup_us, code_err_mv (the largest difference between the model's VGN and the core runs at codes 0, 8, 16, 24 and 31) and err_mv. err_mv is the largest |model − transistors| of VREF over −20 to 85 °C in 2.5 °C steps at midscale and the corner's supply, against a DC sweep of the whole IP (ashref_testbed), and the row model_agreement holds it to 2 mV. The testbench model/tb/model_tb.sv checks the model's enable, start-up, supply floor and code order before it sweeps, and the bench fails on any failed check.

To use the model in your own testbench, compile model/ashref_vref.sv with Verilator (`--binary --timing`) and either keep the defaults or pass one corner's parameters, for example by including that corner's model_params.svh in the parameter list of the instance as model/tb/model_tb.sv does.

## Records

`make model-records` runs the model bench at typical, slow and fast (`signoff sim signoff/ashref.toml model --corner CORNER --samples 0 --out build/model-records/CORNER`), and then `python3 benches/model_run.py records CORNER build/model-records/CORNER/spec/model/CORNER runs/model`, which compiles the model with that run's model_params.svh and writes these tables to runs/model:

| File | Contents |
|---|---|
| vref_CORNER.txt | VREF at every code, −20 to 85 °C in 5 °C steps, at the corner's supply |
| icore_CORNER.txt | core branch current, same grid |
| supply_CORNER.txt | VREF at midscale, 1.08 to 1.32 V in 40 mV steps, every temperature |
| summary_CORNER.txt | VREF and core current at 27 °C and box drift for every code |
| params_CORNER.txt | the parameters behind the tables |

The table below gives the main figures of the records run, made with `make model-records` on the circuit of commit 936ece4 with every analog block extracted. The transistor figures of the model bench come from the same run.

| Figure | Typical (tt, 1.2 V) | Slow (ss, 1.08 V, rppd wcs) | Fast (ff, 1.32 V, rppd bcs) |
|---|---|---|---|
| err_mv, model against the whole IP (mV) | 0.098 | 0.069 | 0.217 |
| code_err_mv, model against the core runs (mV) | 2.49 | 1.18 | 3.75 |
| VREF at 27 °C, codes 0, 16, 31 (V) | 0.5633, 0.6464, 0.7455 | 0.6080, 0.6857, 0.7753 | 0.5180, 0.6072, 0.7173 |
| core current at 27 °C, codes 0, 16, 31 (µA) | 2.33, 5.03, 9.99 | 2.00, 4.31, 8.41 | 2.69, 5.88, 11.92 |
| box drift, codes 0, 16, 31 (ppm/°C) | 390, 55, 351 | 369, 49, 281 | 352, 127, 496 |
| LINE (mV/V) | 6.26 | 5.79 | 7.41 |
| STARTUP_NS (µs) | 2.68 | 7.81 | 1.65 |

The midscale drift of the model (55.0, 48.9 and 126.5 ppm/°C) is within 1 ppm/°C of the drift bench on the transistors (55.94, 49.35 and 126.9 ppm/°C in the README's CI run). Away from midscale the model carries the code error above. Over temperature that error spreads by up to 1.6 mV at code 0 (slow) and 5.1 mV at code 31 (fast), worth about 26 and 68 ppm/°C of drift, so take the drift of codes 0 and 31 as an estimate. The trimmed part does not sit at its zero-TC point, which is why the drift grows towards both ends of the ladder.
