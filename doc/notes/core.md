# Core

The core is a beta-multiplier with a low-voltage cascode PMOS mirror. The unit NMOS M1 is diode-connected and its gate is the raw reference VGN. M2 holds K units of M1 with R0 in its source, and R0's bottom end (RB) goes to the trim ladder. At midscale the ladder is a plain rppd of the same width as R0, so the core sees R0 + R_tmid.

## Sizes

Every ratio is set by finger count at one finger width, exactly as layout/ashref_core.py draws it, because this kit's lv devices carry more current per µm in wide fingers than in narrow ones.

| Item | Value | Reason |
|---|---|---|
| Unit (ashref_unit) | 17 gates of 1.1 µm by 0.19 µm in series on one active strip, inner nodes its own | 0.19 µm gates put the zero-TC point of this narrow strip at 0.647 V |
| M1 | 2 units (XM1_1, XM1_2), diode-connected | 7.1 µm² of gate for matching |
| M2 | 16 units (XM2_1 to XM2_16), K = 8 | ratio by unit count |
| Dummies | 6 units with every terminal on VSS | both ends of every row of the array |
| R0 | 4 segments of rppd, 1 µm by 19.5 µm (rtop to RB) | with the midscale ladder, the zero-TC overdrive at 5.0 µA |
| Midscale ladder | 43.7 µm of the same rppd, RB to VSS, switch included | code 16 of ashref_trim |
| M3, M4 | sg13_lv_pmos, 4 fingers of 4 µm by 4 µm | 64 µm² each for low flicker noise, and a V_SG that leaves M4C its margin at fast |
| M3C, M4C | sg13_lv_pmos, 20 fingers of 4 µm by 0.5 µm | weak inversion, small V_SG |
| Cascode bias | one unit (XMCB_1) into XMPB, sg13_lv_pmos 3.3 µm by 4 µm | a diode of the mirror's own length at 2.4 times its current density (Cascode headroom) |
| Start-up resistor | rppd, 1 µm by 20 µm (sua to sub) | |
| Start-up sense (XMSENSE) | one unit of M1 (startgate to VSS, gate VGN), beside the cascode-bias unit | its threshold follows M1's, so the start-up lets go at a set fraction of M1's current |

The start-up path runs from VDD through a PMOS enabled by the inverted EN, the start-up resistor and an NMOS (gate startgate) into VGN. The sense device XMSENSE, one unit of M1 with its gate at VGN, pulls startgate low against a PMOS pull-up 30 µm long. It carries half of M1's current, so startgate falls through half the supply once M1 carries about twice the pull-up's current, and until then the start-up keeps pushing. The design bench startup_release puts that point at 0.361, 0.271 and 0.415 µA of M1's current at typical, slow and fast, with the pull-up at 0.191, 0.138 and 0.235 µA, and at 0.270 to 0.415 µA at the five crossings (`signoff sim runs/crossings.toml startup_release --corner CORNER --samples 0 --schematic` at commit 936ece4, which feeds M1's two units, the sense unit and the pull-up from a swept current source). That is about a seventh of M1's current at code 0 (2.35, 1.83 and 3.12 µA, Cascode headroom), so the sense holds startgate near VSS while the core runs, and the start-up device stays off (row startup_off). While EN is low, startgate is held low, VGN is pulled to VSS and VGP and VCP are pulled to VDD. The inner nets that benches probe or give nodesets to are rtop (top of R0), sua and sub (ends of the start-up resistor), startgate, VGP and VCP, and all six are labelled in the layout. EN here is ENI, the pin through the inverter pair in the bias outputs.

## Results

The first circuit wrote M1 as one 2 µm finger per gate position, M2 as one 16 µm finger and the PMOS devices as 20 µm single fingers. The re-centred core is written unit by unit as drawn. The first column comes from `signoff sim signoff/ashref.toml core_ztc --corner CORNER --samples 0` on the first circuit's schematic (rtmid_len = 60u). The new figures come from the extracted core in the runs of `make core-curves`, that is `signoff sim runs/crossings.toml core_ztc --corner CORNER --samples 0 --at rtmid_len=...` with the point at rtmid_len = 43.7u (run folders build/core_curves/CORNER).

| Figure | typical, first | typical, new | slow, first | slow, new | fast, first | fast, new |
|---|---|---|---|---|---|---|
| VGN at −20 °C (V) | 0.6497 | 0.6500 | 0.6904 | 0.6895 | 0.6082 | 0.6093 |
| VGN at 27 °C (V) | 0.6467 | 0.6466 | 0.6871 | 0.6858 | 0.6072 | 0.6081 |
| VGN at 85 °C (V) | 0.6499 | 0.6500 | 0.6889 | 0.6875 | 0.6141 | 0.6154 |
| Zero-TC point (°C) | 31 | 32 | 39 | 42 | 11 | 12 |
| Core branch current at 27 °C (µA) | 5.14 | 5.04 | 4.56 | 4.31 | 5.84 | 5.92 |
| Voltage across R0 at 27 °C (mV) | 129.8 | 102.3 | 126.7 | 96.1 | 132.7 | 108.4 |
| Supply current of the core, 40 µs after EN (µA) | 12.8 | 12.8 | 10.4 | 9.9 | 16.4 | 17.3 |

At the resistor crossings at 27 °C the new core gives 0.7242 V (ss, rppd at bcs, 1.08 V) and 0.5697 V (ff, rppd at wcs, 1.32 V), from the same runs. The untrimmed VREF of the whole IP at typical is 0.6469 V (`signoff sim signoff/ashref.toml vref --corner typical --samples 0`, extracted core), so the nominal stays 0.647 V.

The drift of VGN alone with its own ladder at midscale is the row core_drift of the drawn core. `signoff sim signoff/ashref_core.toml core --corner CORNER` gives 54.1, 50.4 and 124.5 ppm/°C at typical, slow and fast on the extracted core, as in the clean-clone CI run at f5a6227.

The mismatch of VGN alone at slow is 2.58 mV sigma over 40 samples (0.40% of nominal), from `signoff sim signoff/ashref.toml core_ztc --corner slow --samples 40 --schematic`.

## Cascode headroom

The cascode gate VCP sits one diode drop (XMPB, carrying half the branch current from XMCB_1) below VDD. M3 and M4 therefore get V_SD = V_SG(XMPB) − V_SG(M4C), and M4C gets what is left of V_SG(M4), so the diode's width shares one budget between the mirror and its cascode. The budget is smallest at the hot, fast corners, where V_SG(M4) is lowest, and the mirror's share is smallest at the cold corners, where the core runs at its lowest current.

You print the margins with the core_margins design bench, which puts the core on the real trim ladder with the one SEL line of the deck parameter trimcode driven high, checks that the core is alive and prints |V_DS| − |V_DSAT| of the PSP devices in mV at the corner's own temperature and supply:

```
signoff sim runs/crossings.toml core_margins --corner CORNER --samples 0 --schematic --at trimcode=0,16,31
```

The bench reads device parameters, so it runs on the schematic only. The trim search picks its code at 27 °C. The codes below are those it picked on the nominal part (16 at typical, 8 at slow and 21 at fast from `signoff sim signoff/ashref.toml trim --corner CORNER --samples 0`, and 2 and 29 at the two resistor crossings from `make crossings`). With the 3-sigma VREF spread of 1.8% (0.598% sigma on 300 samples at slow, crossings notes) and steps of about 1%, a sampled part lands within two codes of that pick, so the table gives the pick, two codes either side and both ends. A part reaches the other codes only for the instant that the search reads them.

| Corner | Code | Role | VGN (V) | Core current (µA) | M3 (mV) | M4 (mV) | M3C (mV) | M4C (mV) |
|---|---|---|---|---|---|---|---|---|
| typical (tt, 1.2 V, 27 °C) | 0 | end | 0.5645 | 2.35 | 40.5 | 40.0 | 340.6 | 151.2 |
| | 14 | | 0.6364 | 4.63 | 58.6 | 58.4 | 219.8 | 157.5 |
| | 16 | pick | 0.6466 | 5.04 | 61.3 | 61.1 | 202.2 | 157.9 |
| | 18 | | 0.6599 | 5.59 | 64.8 | 64.7 | 179.1 | 158.2 |
| | 31 | end | 0.7453 | 9.97 | 87.8 | 89.2 | 27.2 | 156.5 |
| slow (ss, rppd wcs, 1.08 V, −20 °C) | 0 | end | 0.6203 | 1.83 | 28.4 | 28.5 | 218.4 | 253.7 |
| | 6 | | 0.6465 | 2.50 | 34.4 | 34.6 | 175.9 | 256.9 |
| | 8 | pick | 0.6552 | 2.76 | 36.4 | 36.7 | 161.6 | 257.8 |
| | 10 | | 0.6638 | 3.02 | 38.4 | 38.9 | 147.3 | 258.5 |
| | 12 | | 0.6724 | 3.31 | 40.5 | 41.0 | 132.9 | 259.1 |
| | 16 | midscale | 0.6895 | 3.91 | 44.6 | 45.3 | 104.0 | 260.0 |
| | 31 | end | 0.7701 | 7.65 | 62.0 | 66.8 | −34.0 | 260.2 |
| fast (ff, rppd bcs, 1.32 V, 85 °C) | 0 | end | 0.5111 | 3.12 | 56.4 | 54.9 | 446.5 | 28.4 |
| | 16 | midscale | 0.6150 | 6.79 | 84.3 | 82.9 | 269.7 | 35.1 |
| | 19 | | 0.6408 | 7.96 | 91.6 | 90.3 | 224.3 | 35.1 |
| | 21 | pick | 0.6582 | 8.80 | 96.6 | 95.3 | 193.6 | 34.8 |
| | 23 | | 0.6756 | 9.70 | 101.6 | 100.5 | 162.5 | 34.3 |
| | 31 | end | 0.7471 | 13.86 | 122.3 | 122.2 | 33.7 | 30.3 |
| ss_bcs_cold (ss, rppd bcs, 1.08 V, −20 °C) | 0 | end | 0.6433 | 2.41 | 33.6 | 33.9 | 181.2 | 256.6 |
| | 2 | pick | 0.6532 | 2.69 | 35.9 | 36.2 | 165.0 | 257.6 |
| | 4 | | 0.6631 | 3.00 | 38.3 | 38.7 | 148.5 | 258.4 |
| | 16 | midscale | 0.7222 | 5.25 | 52.5 | 53.8 | 48.0 | 260.8 |
| | 31 | end | 0.8148 | 10.42 | 40.2 | 78.1 | −92.6 | 259.5 |
| ff_wcs_hot (ff, rppd wcs, 1.32 V, 85 °C) | 0 | end | 0.4814 | 2.37 | 49.1 | 47.5 | 494.8 | 23.9 |
| | 16 | midscale | 0.5709 | 5.03 | 72.1 | 70.6 | 346.1 | 33.7 |
| | 27 | | 0.6509 | 8.44 | 94.5 | 93.2 | 206.5 | 35.0 |
| | 29 | pick | 0.6655 | 9.17 | 98.7 | 97.5 | 180.6 | 34.7 |
| | 31 | end | 0.6801 | 9.94 | 102.9 | 101.8 | 154.4 | 34.2 |

Every device keeps at least 30 mV wherever the trim search can leave a part. The lowest such figures are 33.6 mV on M3 at ss_bcs_cold, code 0, and 34.2 mV on M4C at ff_wcs_hot, code 31. The figures under 30 mV are all at codes that the corner never keeps: code 0 at fast (M4C 28.4 mV) and ff_wcs_hot (23.9 mV), code 0 at slow (M3 28.4 mV), and code 31 at typical (M3C 27.2 mV), slow and ss_bcs_cold. At code 31 at the cold corners M3C is in triode, because the core then runs at 2.5 to 4 times its trimmed current and VGN, the drain of M3C, rises to 0.77 to 0.81 V. Note that M3 and M4 see the same V_SD through matched cascodes, so a low margin there does not unbalance the mirror until both leave saturation. M4C's margin is nearly flat with the code, while M3's grows with the core current.

XMPB is 3.3 µm wide. Its gm/I_D is 7.1 V⁻¹ at typical, midscale, against 10.3 V⁻¹ for M3 and 28 V⁻¹ for the weak-inversion cascodes (a raw ngspice run of the core_margins deck as signoff wrote it, code 16), so it stays in moderate inversion like the 3.5 µm diode before it (7.3 V⁻¹). Going from 3.5 µm to 3.3 µm moved the drift of VGN by at most 0.13 ppm/°C (typical 53.97 to 54.10, slow 50.36 to 50.37, fast 124.59 to 124.60 ppm/°C) and left the zero-TC points at 32, 42 and 12 °C and VGN at typical at 0.64662 V, from `signoff sim signoff/ashref_core.toml core --corner CORNER --samples 0 --schematic` and `signoff sim signoff/ashref.toml core_ztc --corner CORNER --samples 0 --schematic`.

The diode's width alone cannot give both sides much more. One step in its width moves M4C at the hot corners about twice as far as M3 at the cold ones, because XMPB then carries about three times the current in stronger inversion, and the balance point is near 34 mV. Longer or narrower cascodes (40/0.5, 40/1, 80/1 and 80/2 µm) didn't help. In raw ngspice sweeps of the core alone on a plain rppd load, read where VGN is 0.647 V, their best balance was 29 to 35 mV. A mirror of lower W/L raises V_SG(M4) and with it the hot corners' budget. With M3 and M4 as four 2 µm fingers 4 µm long (w = 8 µm, ng = 4) and XMPB at 2.05 µm in the netlist, the same command gave at least 45.3 mV within two codes of every pick (M3 at ss_bcs_cold, code 0) and 49.5 mV on M4C at the hot corners. With the same sizes the core drift bench gave 51.5, 52.9 and 122.0 ppm/°C at typical, slow and fast, and `signoff sim signoff/ashref.toml core_ztc --corner slow --samples 40 --schematic` gave a VGN mismatch of 2.58 mV sigma, as with the present mirror. A raw ngspice run of the noise_devices deck with those sizes, and with the copies XMP and XMB of the bias outputs following, gave 63.7 µV rms of output noise. That mirror is not adopted, because the bias outputs and the layout would have to follow it.

## Noise

The output noise of the whole IP at typical, midscale, from 10 Hz to 100 kHz, is 61.31 µV rms on the extracted core, against the stretch limit of 100 µV rms (`signoff sim signoff/ashref.toml noise --corner typical --samples 0`). That run was made before the layout drew XMPB at 3.3 µm. On the schematic with the 3.3 µm diode it is 61.35 µV rms.

You get the share of each device with the noise_devices design bench. It runs the same .noise analysis with one summary over the band, and its post script (benches/post/noise_post.py) adds the integrated output noise power of every generator into its group:

```
signoff sim runs/crossings.toml noise_devices --corner typical --samples 0 --schematic
```

The groups are found by instance name, which the extraction renumbers, so the bench runs on the schematic only. The post script fails when a core group is missing or when the generators don't add up to the total within 0.1%. Flicker is the PSP flicker generator and the 1/f generators of the resistors. Thermal is the channel thermal noise and the thermal noise of every resistance. Shot is the noise of the gate and junction currents.

| Group | µV rms | Share of output power (%) | Flicker (%) | Thermal (%) | Shot (%) |
|---|---|---|---|---|---|
| M1 units (XM1_1, XM1_2) | 31.03 | 25.58 | 86.9 | 13.1 | 0.0 |
| M2 units (XM2_1 to XM2_16) | 6.44 | 1.10 | 63.6 | 36.2 | 0.1 |
| M3 | 31.94 | 27.11 | 68.6 | 25.2 | 6.2 |
| M4 | 31.95 | 27.12 | 68.6 | 25.2 | 6.2 |
| M3C | 0.37 | 0.004 | 88.6 | 7.2 | 4.2 |
| M4C | 0.37 | 0.004 | 88.6 | 7.2 | 4.2 |
| R0 segments | 7.06 | 1.32 | 0.7 | 99.3 | 0 |
| Cascode bias (XMCB_1, XMPB) | 0.05 | < 0.001 | 10.5 | 7.4 | 82.1 |
| Start-up, enable, dummies | 0.04 | < 0.001 | 1.3 | 67.6 | 31.1 |
| Trim ladder and taps | 5.27 | 0.74 | 0.7 | 99.3 | 0.0 |
| Trim decoder | 0.01 | < 0.001 | 0.0 | 100 | 0.0 |
| Buffer | 25.30 | 17.01 | 79.5 | 15.1 | 5.4 |
| Bias outputs | 0.29 | 0.002 | 23.9 | 48.1 | 28.0 |
| Bench loads and drivers | 0.01 | < 0.001 | 0.5 | 99.5 | 0.0 |

The mirror (M3 and M4) gives 54% of the output noise power and M1's two units 26%, both mostly flicker, and the buffer 17%. The cascodes contribute almost nothing, because the mirror device below each one sets its current. The rppd resistors do make noise in .noise: the kit's model lists body thermal, contact thermal and body 1/f generators for each segment, and R0 and the ladder give 7.06 and 5.27 µV rms, nearly all thermal. The stretch row is met with 39 µV rms to spare, so no device needs more area for noise.

Note that ngspice also prints a sum for each of the kit's OSDI devices (onoise_total_DEVICE), and for these models it isn't the sum of the device's generators (1.3 mV rms for M3 alone). The post script therefore adds the generators only.

## Design failures met

**Start-up let go on the threshold of one small device.** The sense device was one NMOS of 0.3 by 0.13 µm, whose threshold sigma in the kit's mismatch model is 19.7 mV. Drawn 3.4 sigma (67.1 mV) low, it held startgate near 0.89 V from the end of the supply ramp while the PMOS mirror was still off (at 11 µs VGP 0.80 V and R0's drop 2.2 mV against 86.8 mV settled, midscale part), so the start-up current fell below 20 nA (0.1 mV across the start-up resistor) and the core climbed out on M2's subthreshold current alone. VGP fell from 0.98 V at the end of the ramp to 0.45 V at 18 µs, and the part settled in 20.35 µs at slow against the 20 µs of the startup row (row startup_sense_low, `signoff sim signoff/ashref.toml startup_sense --corner slow --samples 0`, every analog block extracted, at commit bfd389e, read from its written waveforms). The sense is now one unit of M1, whose threshold sigma over its 17 gates is 2.07 mV (Sizes and the start-up paragraph above). With the same 3.4 sigma of its own mismatch (7.04 mV on every gate) the part settles in 13.91 µs, and startgate stays above 0.95 V until R0's drop rises near 12.3 µs. Without the shift the startup bench settles in 13.67 µs, against 13.92 µs before, with VREF peaking 39.9% above its final value at code 8 against 34.3% (same commands at slow, every analog block extracted).

**Mirror short of its headroom at the coldest code.** With XMPB at 3.5 µm, M3 and M4 kept only 29.3 mV at ss_bcs_cold, code 0, which is within two codes of that corner's pick, while M4C kept 44 mV at the hot corners (core_margins bench, same command as above). A 3.3 µm diode takes about 10 mV from M4C at the hot corners and gives the mirror about 4 mV at the cold ones, which brings the lowest figure to 33.6 mV.

**Wide single fingers gave an effective K of 14.7.** The first circuit wrote M1 as one 2 µm finger and M2 as one 16 µm finger per gate position, and this kit's lv NMOS carries more current per µm in the wider finger. Written as the 1 µm units that the layout draws, with 0.2 µm gates, the same core gave 0.616 V and 3.64 µA at typical (`signoff sim signoff/ashref.toml core_ztc --corner typical --samples 0 --schematic`). The narrow strip's higher threshold and lower current per µm moved the zero-TC point down. A 1.1 µm strip with 0.19 µm gates brings VGN back to 0.647 V, and R0 with the midscale ladder falls from 158 µm to 121.7 µm of rppd for 5.0 µA.

**Cascode bias out of balance.** In raw ngspice sweeps of the core alone, a 3 µm bias diode left M4C 23 mV into triode at fast, and 40/1 µm cascodes with a 4 µm diode left M3 12 mV below saturation at slow, code 0. A diode of 3.5 µm, then 3.3 µm, with weak-inversion cascodes of 80/0.5 µm keeps every device above saturation at the codes that the trim search uses (next entry and the headroom table).


**Zero-TC point too high with 0.13 µm gates.** With N = 13, P = 4, W = 0.9 µm and K = 8, the core reached 0.660 V only at 9.7 µA and −0.31 mV/K, and its zero-TC point sat at 0.83 V with about 34 µA. K = 2 and K = 4 gave 0.82 to 0.83 V, and a 3 µm unit width gave 0.88 V. The stack's V_GS at 5 µA falls 0.48 mV/K and its own zero-TC bias is near V_GS = 1.0 V, so the loop's current rises too little with temperature to cancel the threshold near 0.63 V. Stacks of longer gates move the zero-TC point down (about 0.66 to 0.68 V at 0.18 µm, 0.645 V at 0.2 µm, 0.61 V at 0.22 µm and 0.53 V at 0.3 µm). The core uses 0.2 µm gates, which puts the zero-TC point at 0.647 V and keeps the corners at +6.2% and −6.1%. Switches keep L = 0.13 µm.

**Core off during the DC sweep.** The EN source held its time-zero value of 0 V in the DC analysis, so the temperature sweep found the core disabled. The source now has a DC value of VDD beside its PWL edge.

**Zero-current state in the DC sweep at the slow corner.** The operating point at −20 °C failed gmin and source stepping, and the transient operating point that ngspice then ran settled in the zero-current state. The sweep now runs from 85 °C down to −20 °C, so each point starts from the live solution of the one before. The DC value at the corner's temperature matches the transient's.
