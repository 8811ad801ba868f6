# Top cell and benches

The top cell (spice/ashref.spice) wires the five leaves as the block diagram shows. `ashref_open` brings out the buffer's inverting input for the stability bench, and `ashref` closes it on VREF. Estimated wire loads of 10 to 30 fF sit on the nets between blocks. Every bench hangs the same loads on the IP through `ashref_testbed` in benches/common/fixtures.inc: the supply through 1 Ω, EN and TRIM through sg13g2_buf_1 from sources with 1 ns edges, the ramp input (MIM capacitor and 200 kΩ of rppd) on VREF, and on each sink a diode-connected PMOS with 5 pF of MIM line.

## Bias outputs

The core hands out two copies of its branch current, made in its own PMOS row beside M3 and M4 (core layout notes): IREF from MP and MPC, the fingers of M3 and M3C, so it is 1:1 by finger count at the mirror's current density, and IBUF from MB and MBC with half those fingers, half the core branch (2.52 µA at typical), sourced into the buffer's own diode. The bias outputs (spice/ashref_biasout.spice) take IREF into an NMOS diode, and the four sinks IB0 to IB3 are 1:1 copies of that diode. While EN is low, the core pulls VGP and VCP to VDD and XMOFF holds the diode's gate (IREF) at VSS, so the sinks and IBUF carry nothing. The block also holds the EN inverter pair, whose output ENI is the enable of the core, the buffer and the decoder (EN input levels below), and the pull-down on the pin.

| Device | Type | W / L (fingers) | Reason |
|---|---|---|---|
| XMP (core) | lv PMOS | 16 µm / 4 µm (4) | the fingers of M3, a 1:1 copy of the core branch |
| XMPC (core) | lv PMOS | 80 µm / 0.5 µm (20) | the fingers of M3C, which gives XMP the drain voltage of M3 |
| XMB (core) | lv PMOS | 8 µm / 4 µm (2) | 2 of the 4 fingers of M3, IBUF at half the core branch |
| XMBC (core) | lv PMOS | 40 µm / 0.5 µm (10) | 10 of the 20 fingers of M3C |
| XMNA, XMNB | lv NMOS | 1 µm / 8 µm each | reference diode, V_GS of 0.55 V at typical |
| XMS0A to XMS3B | lv NMOS | 1 µm / 8 µm each, two a sink | sinks, 1:1 with the diode |
| XMDL, XMDR | lv NMOS | 1 µm / 8 µm | dummies at the ends of the sink row |
| XMOFF | lv NMOS | 0.3 µm / 0.13 µm | holds IREF at VSS while EN is low, minimum length to stay off at 85 °C |
| XMINP, XMINN, XMBUFP, XMBUFN | lv PMOS, NMOS | 1.12 µm, 0.74 µm / 0.13 µm | EN inverter pair, the kit's inv_1 sizes |
| XMPD1 to XMPD4 | lv NMOS | 0.15 µm / 10 µm each, in series | EN pull-down, gates on VDD (next section) |

Each sink's drain sits where its column load (a diode-connected PMOS in the testbench) puts it, 0.68 V at typical, well above the diode's gate. The diode is therefore built from narrow 1 µm fingers 8 µm long, which run at a high enough current density to put its V_GS close to that drain voltage. Channel-length modulation then adds only about 1.3% to each sink, and no extra diode finger is needed. The table below compares the finger shapes that were tried, each as one diode and one sink fed from an ideal source at the corner's core current (3.9, 5.04 and 6.4 µA), with the testbench's PMOS load on the sink (a raw ngspice operating point, schematic).

| Finger W / L, fingers per device | V_GS typical | Sink / reference, slow | typical | fast |
|---|---|---|---|---|
| 4 µm / 4 µm, 1 | 0.372 V | 1.038 | 1.073 | 1.090 |
| 2 µm / 4 µm, 1 | 0.457 V | 1.013 | 1.039 | 1.051 |
| 1 µm / 4 µm, 1 | 0.563 V | 0.995 | 1.015 | 1.025 |
| 1 µm / 8 µm, 2 (chosen) | 0.550 V | 0.998 | 1.013 | 1.021 |
| 0.5 µm / 4 µm, 1 | 0.706 V | 0.983 | 0.998 | 1.006 |

The 0.5 µm finger was not used, because at the slow corner its V_GS (0.68 V) would sit 0.15 V above each sink's drain (0.53 V) and level with VGN, which leaves XMPC no more drain room than M3C has in the core. The chosen shape gives each device 16 µm² of gate in two fingers, which can be interleaved.

### Figures

Every figure below comes from the extracted core with the schematics of the other blocks, on the regraded trim ladder at midscale. The previous column is the previous netlist of this block (single 20 µm and 8 µm PMOS fingers 1 µm long, a 4.4 µm by 4 µm diode and 4 µm by 4 µm sinks) put back in place for the same benches. Its vref figures come from one run with `--corner typical,slow,fast -j 2`, and its stability figures from a run of that bench alone. The rows bias_typical and supply_current are judged at typical only, and their slow and fast figures are for the datasheet.

| Figure | Corner | Previous | Now | Command |
|---|---|---|---|---|
| ibias_err_pct | typical | 156.8% | 2.10% | `signoff sim signoff/ashref.toml vref --corner typical --samples 0` |
| ibias_err_pct | slow | 80.0% | 21.9% | `signoff sim signoff/ashref.toml vref --corner slow,fast --samples 0 -j 2` |
| ibias_err_pct | fast | 275.7% | 38.3% | the same |
| idd_ua | typical | 192.8 µA | 83.3 µA | the vref run at typical |
| idd_ua | slow, fast | 144.0 µA, 269.8 µA | 65.4 µA, 110.9 µA | the vref run at slow and fast |
| vref | typical, slow, fast | 0.6469, 0.6894, 0.6159 V | 0.6465, 0.6891, 0.6152 V | the vref runs |
| pm_deg at 2, 6.3 and 20 pF | typical | no figure (the run stopped) | 95.6°, 93.0°, 85.0° | `signoff sim signoff/ashref.toml buffer_ac stability --corner typical --samples 0 -j 2` |
| line dv_mv | typical | 1.445 mV | 1.513 mV | `signoff sim signoff/ashref.toml line startup --corner typical --samples 0 -j 2` |
| startup settle_us, kick_pct | typical | 10.07 µs, 7.5e-5% | 10.27 µs, 7.5e-5% | the same |

The buffer_ac bench drives the buffer from its own current sources, so its figures do not depend on this block (worst pm_deg 82.7° in the run above). The startup row itself is judged at the slow corner on 40 samples, which was not run here.

The sinks follow the core branch, not a fixed 5 µA. At slow the core carries 3.91 µA and each sink 3.91 µA, and at fast 6.79 µA and 6.92 µA. The sink against the copy is −0.2%, +1.3% and +1.9% at slow, typical and fast. IBUF is 1.96, 2.52 and 3.40 µA. These currents, and the drain voltages below, were read from raw ngspice runs of the decks of the vref runs above, with probes added and nothing else changed.

| Node | Slow | Typical | Fast |
|---|---|---|---|
| NREF (diode gate) | 0.542 V | 0.550 V | 0.593 V |
| IB0 (sink drain) | 0.527 V | 0.683 V | 0.841 V |
| XMP drain | 0.889 V | 0.964 V | 1.023 V |
| VGN | 0.690 V | 0.647 V | 0.615 V |

While EN is low (0.9 µs into the same decks), each sink carries 6 pA, 0.24 nA and 6.1 nA at slow, typical and fast, and the whole IP draws 0.9 nA, 7.2 nA and 0.24 µA.

Before the regraded ladder was merged, the same vref run at typical with the previous netlist gave ibias_err_pct of 108.8% and idd_ua of 158.3 µA, with the core branch near 4.2 µA.

### Design failures met in the bias outputs

**Copy sized for the previous core.** After the core's mirror moved to 4 µm fingers 4 µm long, this block still copied it with single 20 µm and 8 µm PMOS fingers 1 µm long. At the core's V_SG these carry far more than the mirror, so at typical the diode took 11.3 µA, IBUF 5.8 µA and the buffer's second stage 83 µA, the sinks were 108.8% high and the supply drew 158.3 µA (previous ladder, the vref run at typical, with the device currents read by probes in a raw ngspice run of its deck). The copies are now made of the mirror's own fingers, 1:1 for the sinks and half for IBUF.

**Stability bench stopped at 2.5 µs.** With the previous copy, the settling transient of the stability bench stopped with "timestep too small" on the supply node at all three loads, on both the previous and the regraded ladder. With the copies in the mirror's fingers it runs at every load. The node that forced the step down was not traced further, so if it returns, look at the second stage first, which ran at 83 µA then.

**Sinks high from channel-length modulation.** Each sink's drain (0.68 V at typical) sits well above the gate of a diode in weak or moderate inversion, and across that difference a sink passes several percent more current than the diode (7.3% for one 4 µm by 4 µm finger, whose V_GS is 0.37 V). The previous netlist made the diode 10% wider than each sink, which is a ratio by width that the kit's models do not hold. The diode and sinks now use narrow, long fingers whose V_GS sits near the sinks' drains, which leaves 1.3% at typical with a 1:1 finger count. A cascode on the sinks was not used, because each sink's drain is at only 0.53 V at the slow corner.

**Pull-down of eight gates half-enabled the IP on the supply ramp.** The first pull-down was eight 0.15 µm by 10 µm gates in series, which draws 0.30 µA with EN high. On the 10 µs supply ramp with EN open, EN rose to 192 mV at a supply of 0.35 V and was still at 100 mV when the supply passed 0.6 V, and the IP drew up to 11.3 µA on the way up, against 2.8 µA with EN tied to VSS (typical). The stack's gate, 12 µm² on VDD, pulls its channel charge out through EN while the stack is still too weak to hold it. Halving the stack quarters the ratio of that charge to the stack's conductance. With four gates EN is at 21 mV when the supply passes 0.6 V and the peak is 4.0 µA, for 0.3 µA more with EN high. Two gates gave 8 mV and 2.9 µA for about 1.2 µA with EN high, and eight gates with a 0.6 pF MIM capacitor from EN to VSS gave 55 mV and 4.7 µA for 400 µm² of MIM, so four gates were kept. These figures come from raw ngspice runs of the deck that `signoff sim signoff/ashref.toml en_open --corner typical --samples 0 -j 1` wrote (a 30 µs run of the open-EN deck), with only the pull-down changed in the run's cell file (extracted core, other blocks from schematics).

## EN left unconnected

EN is held at VSS inside the IP by a weak pull-down, so an undriven EN keeps the IP off from power-up. Without it, EN floats to about half the supply (600, 550 and 648 mV at typical, slow and fast in the run below) and half-enables the IP, as the design review found (Design review of the built specification, finding 25). The pull-down is four 0.15 µm by 10 µm NMOS gates in series with their gates on VDD, placed in the bias outputs (XMPD1 to XMPD4). That block takes the pin EN, and its layout puts the stack beside the EN port.

With EN driven high the pull-down draws its current from the EN driver. With EN low it draws only the gate leakage of its stack, which is thin oxide on VDD. The table gives both as the difference between the netlist and a copy with XMPD1 to XMPD4 removed. The currents with EN high are the vref bench's idd_ua (`signoff sim signoff/ashref.toml vref --corner typical,slow,fast --samples 0 -j 2`), and the currents with EN low are the sink_compliance bench's idd_off_a (next section). Both are extracted core, other blocks from schematics.

| Corner | Supply with EN high, without / with | Pull-down with EN high | IP with EN low, without / with | Pull-down with EN low |
|---|---|---|---|---|
| typical | 83.261 / 83.868 µA | 0.61 µA | 5.46 / 10.94 nA | 5.5 nA |
| slow | 65.415 / 65.890 µA | 0.48 µA | 0.76 / 1.31 nA | 0.5 nA |
| fast | 110.92 / 111.61 µA | 0.69 µA | 180.2 / 227.9 nA | 47.7 nA |

The supply_current row (at most 100 µA at typical) reads 83.868 µA with the pull-down. The start-up bench gives the same figures with and without it (settle_us 10.27, 11.9 and 10.21 µs at typical, slow and fast, `signoff sim signoff/ashref.toml startup --corner typical,slow,fast --samples 0 -j 2`).

The decoder's RTL and the real-number model have no state for a floating pin. In a four-state simulator an EN of z fails `if (EN)`, so the RTL selects no tap and the model never settles and gives 0 V, which matches the pull-down. Verilator, which runs the model, has no z at all.

### Open-EN deck

The deck benches/en_open.sp ramps the supply from 0 to the corner's supply in 10 µs with EN connected to nothing outside the IP (the testbed ashref_openbed keeps every other load of the usual testbed), runs to 15 µs and reads the IP's own supply current (idd_ua, from a 0 V source in its VDD), |VREF| (vref_mv) and the number of SEL outputs above half the supply (sel_high) at the end. The IP's current is within 2% of its value at 15 µs from 13 µs on, at every corner. It also prints the highest EN (en_peak_mv) and the highest IP current (idd_peak_ua) on the way up, which no row judges. The stretch rows are en_open_current (at most 1 µA), en_open_vref (at most 10 mV) and en_open_sel (none). A vector that does not exist, or a transient that stops short, leaves the deck's figures undefined and prints an error, so the run gives no figure.

The rows with the pull-down in place come from the buffer with its common-gate compensation branch: the three corners from the CI run that the README's results table names (commit b7916ad) and the crossings from `signoff sim runs/crossings.toml en_open --corner ss_bcs_cold,ff_low_hot,ff_wcs_hot,sf_cold,fs_cold --samples 0 -j 2` at the same commit, extracted core, other blocks from schematics. The rows with the pull-down removed are the same deck on a copy of the tree with XMPD1 to XMPD4 removed, run once with `signoff sim signoff/ashref.toml en_open --corner typical,slow,fast --samples 0 -j 2` on an earlier revision of the circuit, and not rerun.

| Corner | Pull-down | idd_ua | vref_mv | sel_high | en_peak_mv | idd_peak_ua |
|---|---|---|---|---|---|---|
| typical | in place | 0.0148 | 0.0023 | 0 | 125 | 0.209 |
| slow | in place | 0.00147 | 0.000051 | 0 | 178 | 0.448 |
| fast | in place | 0.264 | 0.018 | 0 | 88 | 0.919 |
| ss_bcs_cold | in place | 0.00147 | 0.000051 | 0 | 179 | 0.448 |
| ff_low_hot | in place | 0.202 | 0.022 | 0 | 79 | 0.796 |
| ff_wcs_hot | in place | 0.266 | 0.019 | 0 | 88 | 0.947 |
| sf_cold | in place | 0.00386 | 0.00018 | 0 | 161 | 0.246 |
| fs_cold | in place | 0.00722 | 0.00052 | 0 | 118 | 0.292 |
| typical | removed | 30.2 | 0.00039 | 0 | 600 | 74.6 |
| slow | removed | 9.23 | 261 | 1 | 550 | 13.6 |
| fast | removed | 101.7 | 0.017 | 0 | 648 | 102.1 |

Without the pull-down every corner misses the current row, and the slow corner also misses the VREF and SEL rows, so the deck sees the half-enabled IP. With the pull-down the settled current equalled that of the same deck with EN tied to VSS at each corner (11.2, 1.39 and 228 nA at typical, slow and fast on an earlier revision of the circuit, raw ngspice runs of the deck with a 0 V source from EN to VSS added). On the way up the IP now draws at most 0.265, 0.539 and 1.004 µA at typical, slow and fast with EN open, with the inverter pair and every block drawn (idd_peak_ua of the en_open bench in the clean-clone CI run at f5a6227), against 0.209, 0.448 and 0.919 µA before the pair. The 4.0, 5.0 and 3.6 µA that these notes gave before came from an earlier revision of the circuit. The highest EN comes while the supply is still between 0.2 and 0.35 V, where the stack is not yet on and the gates on the net divide the ramp between them. Once the supply passes 0.6 V, EN stays below 33 mV at every corner.

## EN input levels

The pin EN reaches only the bias outputs, where an inverter pair of the kit's inv_1 sizes (XMINP and XMINN to enb, XMBUFP and XMBUFN to ENI) drives the power-down gates of the core and the buffer and the decoder's enable, and where the pull-down holds an open pin low. The blocks therefore see EN at a rail and switch together at the first inverter's threshold. Before the pair was added, the pin itself drove those gates, and the IP was partly on over a wide band of EN (off up to 0.38 V and settled only from 0.93 V at typical, with a hysteresis of 0.14 V), outside a standard cell's levels at every corner.

The design bench en_levels (benches/design/en_levels.sp, with benches/post/en_levels_post.py and measure/levels.py) ramps the supply in 10 µs with EN at VSS, keeps the part off until 30 µs, raises EN to the corner's supply in en_ramp, holds it there 50 µs, lowers it to VSS in en_ramp and holds it 20 µs, at midscale. Its testbed ashref_enbed (benches/common/fixtures.inc) drives the EN pin straight from the bench, keeps every other load of the usual testbed and reads the IP's own supply current. Steps are at most 125 ns, which moves EN by 0.15 mV on a 1 ms ramp. The kit's inverter sg13g2_inv_1 sits on the same pin and the same supply, and the two points where the slope of its transfer is −1 on the way up are a standard cell's own input levels (cell_vil_v, cell_vih_v). Off means an IP supply current of at most 1 µA and |VREF| under 10 mV. The script prints:

- en_low_v: the lower of the highest EN at which the part is still off on the way up and the EN from which it stays off on the way down;
- en_high_v: the higher of the lowest EN from which VREF stays within 0.1% of its value at the end of the hold (EN at VDD) on the way up, and the lowest EN down to which it stays there on the way down;
- en_start_rise_v and en_stop_fall_v: the EN from which VREF stays above 10 mV on the way up, and below it on the way down, vref_peak_rise_v, VREF's highest value on the way up, and idd_peak_rise_ua and idd_peak_fall_ua, the IP's highest current on each ramp;
- idd_at_cell_vil_ua and vref_err_at_cell_vih_pct: the IP's current with EN at the inverter's low level, and VREF's distance from its EN-at-VDD value with EN at the inverter's high level, both on the way up.

The table comes from `python3 scripts/datasheet.py -j 8` at commit 4ec3dd7, which runs `signoff sim signoff/ashref.toml en_levels --corner typical,slow,fast --samples 0 --at en_ramp=0.25m,1m -j 4` into build/datasheet/en_levels, with every analog block extracted. Its figures are those of the 1 ms ramps, except en_high_v and vref_peak_rise_v, which are the worse of the two ramps.

| Corner | en_low_v | en_high_v | en_start_rise_v | en_stop_fall_v | cell_vil_v | cell_vih_v | IP current at cell_vil_v | VREF at cell_vih_v | vref_peak_rise_v | idd_peak_rise_ua / idd_peak_fall_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| typical (1.2 V) | 0.4054 V | 0.6191 V | 0.6063 V | 0.6052 V | 0.5291 V | 0.6779 V | 7.68 µA | within 0.1% | 0.924 V | 188.4 / 196.2 µA |
| slow (1.08 V) | 0.5092 V | 0.5761 V | 0.5434 V | 0.5416 V | 0.4973 V | 0.5886 V | 0.735 µA | within 0.1% | 0.971 V | 318.2 / 201.5 µA |
| fast (1.32 V) | 0.2796 V | 0.6731 V | 0.6630 V | 0.6625 V | 0.5539 V | 0.7633 V | 26.0 µA | within 0.1% | 0.671 V | 299.5 / 247.5 µA |

VREF is within 0.1% of its final value with EN at the inverter's high level at every corner, and the IP switches between 0.54 and 0.66 V, inside the inverter's levels. The start and stop points lie within 2 mV of each other on the 1 ms ramps and within 6 mV on the 0.25 ms ramps, so the hysteresis of 0.07 to 0.16 V that the pin gave before has gone: an EN that lingers at the switching level with noise can toggle the IP. With EN at the inverter's low level the IP draws 7.68 µA at typical and 26.0 µA at fast while VREF is still at VSS, which puts en_low_v below the inverter's low level there, and which devices carry that current was not split here. The overshoot at the start remains (0.924 V on the 0.25 ms ramp at typical, 0.847 V on the 1 ms one, and 0.671 V on the 1 ms ramp at fast against 0.615 V settled), as with EN tied to VDD in the start-up bench.

## Sink compliance and disabled current

The design bench sink_compliance (benches/design/sink_compliance.sp) holds EN low for 5 µs, raises it, and lets the IP settle for 15 µs at midscale with the usual column load on each sink (a diode-connected PMOS and 5 pF). A source in series with each load then pulls its IB pin down by up to VDD − 0.45 V over 20 µs. The bench prints each sink's current at the load's own pin voltage, and the lowest pin voltage at which that sink is still within 5% of it (knee_voltage0 to knee_voltage3, the worst as compliance_v). It also prints the IP's own supply current 4.9 µs after power-up with EN low (idd_off_a). It has no row, because these figures are for the datasheet. The four sinks give the same figures to every printed digit, because no mismatch is run.

The figures come from `signoff sim signoff/ashref.toml sink_compliance --corner CORNER --samples 0 -j 1` at each corner (18.3, 21.8 and 16.5 s) and `signoff sim runs/crossings.toml sink_compliance --corner ss_bcs_cold,ff_low_hot,ff_wcs_hot,sf_cold,fs_cold --samples 0 -j 2` (56 s for all five), extracted core, other blocks from schematics, with the pull-down in place.

| Corner | Pin voltage at the load | Sink current | Within 5% down to | IP with EN low | VREF after EN rose |
|---|---|---|---|---|---|
| typical | 0.683 V | 5.105 µA | 0.308 V | 10.9 nA | 0.6465 V |
| slow | 0.527 V | 3.906 µA | 0.246 V | 1.31 nA | 0.6891 V |
| fast | 0.841 V | 6.917 µA | 0.385 V | 227.9 nA | 0.6152 V |
| ss_bcs_cold | 0.503 V | 5.203 µA | 0.251 V | 1.31 nA | 0.7218 V |
| ff_low_hot | 0.605 V | 6.721 µA | 0.350 V | 166.3 nA | 0.6134 V |
| ff_wcs_hot | 0.874 V | 5.176 µA | 0.373 V | 227.9 nA | 0.5710 V |
| sf_cold | 0.586 V | 4.554 µA | 0.267 V | 3.52 nA | 0.6768 V |
| fs_cold | 0.538 V | 4.549 µA | 0.251 V | 6.27 nA | 0.6190 V |

The reference for each corner is the sink's current at the pin voltage that the column load gives there. The fast corner's knee is the highest, because its sinks carry the most current, so they leave saturation at a higher drain voltage, and they lose more to channel-length modulation over the longer drop from 0.84 V. Without the pull-down the IP draws 180.2 nA with EN low at fast, and the pull-down's gate leakage brings it to 227.9 nA.

## Design failures met

**Line sweep dead at the slow corner.** The operating point at ss, 1.08 V, −20 °C failed in gmin and source stepping and then in the transient operating point. The sweep now starts at 1.32 V and runs down to 1.08 V, where the operating point converges from the same .nodeset. That nodeset later failed at fs, 1.08 V, −20 °C on the regraded ladder, and the bench now sets only the PMOS gates, at 0.77 V (crossings notes).

**Stability operating point at the slow corner.** After the graded ladder went in, the stability bench's operating point at ss, 1.08 V, −20 °C failed in every ngspice method (gmin stepping, source stepping and the transient operating point), also with .nodeset values on a dozen analog nodes. With every node set from a settled transient it converges at once, so the stability bench is now a command bench that runs the transient first (doc/notes/buffer.md).

**Start-up run stopped with "timestep too small".** One mismatch sample of 40 at the slow corner stopped at 15 µs on the supply node. A shunt of 1 TΩ from every node (`rshunt=1e12` in the configuration's options) lets it finish, and its figures agree with a run at half the time step (raw ngspice runs of that sample, 15.51 µs both). The shunt draws at most about 1 pA a node.

**Trim search over 30 s.** One transient through all 32 codes took about 40 s, because each code change costs about a second. The search now runs in four transients of at most eight codes each, starting each from midscale, which keeps every run near 13 s at typical (`signoff sim signoff/ashref.toml trim --corner typical --samples 0`, 54 s for all four).

**Open-EN deck counted past a missing output.** Its first version read each SEL output into one vector in a loop and added it to the count. With a SEL name that does not exist, every read failed, and a failed `let` keeps its previous value, so the deck still printed a count of 0 (signoff voided the run on ngspice's error lines, but the figure was printed). Each step now unsets what it reads and the running count, so a missing vector leaves the count undefined and the print fails. With a wrong SEL name, a wrong supply-sense name or a transient cut to 5 µs, the deck prints none of its figures (raw ngspice runs of copies of the typical run's deck).
