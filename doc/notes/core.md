# Core

The core is a beta-multiplier with a low-voltage cascode PMOS mirror. The unit NMOS M1 is diode-connected and its gate is the raw reference VGN. M2 holds K units of M1 with R0 in its source, and R0's bottom end (RB) goes to the trim ladder. At midscale the ladder is a plain rppd of the same width as R0, so the core sees R0 + R_tmid. All figures below come from the schematic.

## Sizes

| Item | Value |
|---|---|
| Unit stack, N | 17 gates in series, L = 0.2 µm each (L_eff = 3.4 µm) |
| Units in parallel, P | 2, so M1 is w = 2 µm per gate position |
| Unit width, W | 1 µm |
| Ratio, K | 8, so M2 is w = 16 µm per gate position |
| M1 gate area | 6.8 µm² |
| R0 | rppd, w = 1 µm, l = 98 µm (node rtop to RB) |
| R_tmid | rppd, w = 1 µm, l = 60 µm (RB to VSS at midscale) |
| M3, M4, M3C, M4C | sg13_lv_pmos, w = 20 µm, l = 1 µm |
| Cascode bias | NMOS copy of M1 at half width (17 gates, w = 1 µm) into a PMOS diode of w = 2.6 µm, l = 4 µm |
| Start-up resistor | rppd, w = 1 µm, l = 20 µm (node sua to sub) |

The start-up path runs from VDD through a PMOS enabled by the inverted EN, the start-up resistor and an NMOS (gate startgate) into VGN. An NMOS with its gate at VGN pulls startgate low once VGN passes its threshold, against a PMOS pull-up 30 µm long that draws about 0.2 µA. While EN is low, startgate is held low, VGN is pulled to VSS and VGP and VCP are pulled to VDD. The inner nets that benches probe are rtop (top of R0), sua and sub (ends of the start-up resistor).

## Results

Every figure comes from `signoff sim signoff/ashref.toml core_ztc --corner CORNER --samples 0` on the schematic, with R_tmid in place of the ladder.

| Figure | typical | slow | fast |
|---|---|---|---|
| VGN at −20 °C (V) | 0.6497 | 0.6904 | 0.6082 |
| VGN at 27 °C (V) | 0.6467 | 0.6871 | 0.6072 |
| VGN at 85 °C (V) | 0.6499 | 0.6889 | 0.6141 |
| Zero-TC point (°C) | 31 | 39 | 11 |
| Core branch current at 27 °C (µA) | 5.14 | 4.56 | 5.84 |
| Voltage across R0 at 27 °C (mV) | 129.8 | 126.7 | 132.7 |
| Supply current of the core, 40 µs after EN (µA) | 12.8 | 10.4 | 16.4 |

The nominal untrimmed VREF is therefore 0.647 V at typical, before the buffer's offset, and the core branch current is 5.14 µA.

Raw ngspice runs of the same netlist, outside signoff, gave these further figures:

- The start-up current 40 µs after EN rises is below 0.004% of the core branch current at typical, at the slow corner and at the fast corner. Its peak is 0.7 to 1 times the branch current.
- At the slow corner VGN settles within 1% 2.2 µs after EN rises.
- At the slow corner M3C has 144 mV of V_SD above saturation and M3 has 28 mV. At ss with rppd at bcs, 1.08 V and −20 °C, the margins are 85 mV (M3C) and 42 mV (M3). M3 and M4 see the same V_SD, so the low margin on M3 doesn't unbalance the mirror.
- At typical, with R_tmid replaced by rppd lengths of 1, 30, 100, 160 and 220 µm, VGN is 0.751, 0.689, 0.608, 0.570 and 0.543 V. A span of ±13% of nominal therefore needs a ladder from about 10 µm to about 175 µm of the same rppd.

## Design failures met

**Zero-TC point too high with 0.13 µm gates.** With N = 13, P = 4, W = 0.9 µm and K = 8, the core reached 0.660 V only at 9.7 µA and −0.31 mV/K, and its zero-TC point sat at 0.83 V with about 34 µA. K = 2 and K = 4 gave 0.82 to 0.83 V, and a 3 µm unit width gave 0.88 V. The stack's V_GS at 5 µA falls 0.48 mV/K and its own zero-TC bias is near V_GS = 1.0 V, so the loop's current rises too little with temperature to cancel the threshold near 0.63 V. Stacks of longer gates move the zero-TC point down (about 0.66 to 0.68 V at 0.18 µm, 0.645 V at 0.2 µm, 0.61 V at 0.22 µm and 0.53 V at 0.3 µm). The core uses 0.2 µm gates, which puts the zero-TC point at 0.647 V and keeps the corners at +6.2% and −6.1%. Switches keep L = 0.13 µm.

**Core off during the DC sweep.** The EN source held its time-zero value of 0 V in the DC analysis, so the temperature sweep found the core disabled. The source now has a DC value of VDD beside its PWL edge.

**Zero-current state in the DC sweep at the slow corner.** The operating point at −20 °C failed gmin and source stepping, and the transient operating point that ngspice then ran settled in the zero-current state. The sweep now runs from 85 °C down to −20 °C, so each point starts from the live solution of the one before. The DC value at the corner's temperature matches the transient's.
