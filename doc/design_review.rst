Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each fault below comes with the case that shows it.
Findings 1 to 8 were found before any design work and were folded into the plan.
Findings 9 to 11 came from a second reading of the plan.
Finding 12 came from a review of the one change that the first circuit made to the plan, the gate length of the core's unit stacks.
Findings 13 to 18 came from a review of the first transistor-level circuit, with runs at the crossings, at trim codes 0 and 31 and on 300 mismatch samples.
Row 19 holds two smaller repairs of the measurement code from the same review.
Rows 20 and 21 were met while the planted faults and the model bench were built, not in a review, and are kept here with their tests.
Findings 22 to 28 came from a review of the built specification, made as an image-sensor integrator would use the IP (every part trimmed, a noisy supply, a switched-capacitor load, EN driven by the chip's logic), and finding 29 from the review of the plan beyond the specification.
Findings 32 to 35 came from a review of the IP in use: the stability bench's own loop gain read to 1 GHz at every corner, the rejection deck rerun at other codes and swept to 1 GHz, the kick waveform of CI's run read, and ``.ci/run`` run with the system's PATH only.
Row 40 comes from the review of the plan for the buffer's margin and the drawn blocks: its finding 40 and its minor point on EN's raw pin, with the minor point of the review before it that the benches were one folder of five kinds of file.
The column "Covered by" names the bench, row or run that shows the fault closed, and "State" says whether that has been done.
Figures marked CI in rows 1 to 29 come from the run of .ci/run on a clean clone at b14e783, on the split-pair buffer, those in rows 32 to 35 from the run at b7916ad and that in row 41 from the run at f5a6227, figures given with a make target or a signoff command from that run (the crossings notes hold the crossing and mismatch cases), and the others from the block notes under doc/notes. Each says what was simulated: the schematic, the extracted core (with the other blocks from their schematics) or the buffer's schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - 1
     - With the kit's mobility exponent of about 1.8 the overdrive cancels near 0.15 V. A core of 0.18 um gates lands near 0.56 V at typical and 0.52 V at the fast corner, outside 0.55 to 0.75 V.
     - high
     - Stack short gates so that the threshold stays the short-channel one, and place the nominal so that the fast corner keeps above 0.55 V.
     - core_ztc bench at typical, slow and fast; row vref_corners
     - done. Stacks of 0.13 um gates put the zero-TC point at 0.83 V, so the first circuit used 0.2 um gates (finding 12) and the re-centred core uses units of 0.19 um gates (finding 13). VREF is 0.6466, 0.6895 and 0.6150 V at typical, slow and fast (CI, extracted core)
   * - 2
     - The slow corner is about 10% high at 27 C, and the resistor crossings about 13%, against a ladder of 8%, so 2 to 3% is left after trim.
     - high
     - Graded ladder of equal VREF steps, wide enough for the crossings and three sigma of mismatch, with every core-fed block working over the current range it brings.
     - row trim_accuracy; trim search on 40 samples at slow and fast (outside CI)
     - done. After the trim search VREF is 0.063, 0.096 and 0.557% from nominal at typical, slow and fast (CI, extracted core). On 40 samples at each of slow, fast, ss with rppd at bcs and ff with rppd at wcs every part trims to within 0.6%, the worst being 0.371, 0.477, 0.417 and 0.462% (``make mismatch``, extracted core)
   * - 3
     - At ss with rppd at bcs, 1.08 V and -20 C, VREF of 0.74 V plus a strong-inversion PMOS pair needs 1.16 V, so the mirror's cascode leaves saturation.
     - high
     - PMOS mirror in moderate inversion with a cascode bias about 50 mV above saturation.
     - row line_regulation at every corner; line bench at the crossing (outside CI)
     - done. The row line_regulation is met at the three corners in CI, and the line bench gives 1.27 to 1.86 mV at the five crossings (``make crossings``, extracted core). The mirror's headroom at the corners and crossings is in finding 15
   * - 4
     - A 2 uA weak-inversion tail with 3 pF of Miller capacitance puts the unity-gain frequency above the output pole at 20 pF, for about 35 degrees of margin.
     - high
     - Size the Miller capacitor from the pair's g_m, give the second stage about 30 uA in moderate inversion and put the nulling zero near the output pole.
     - row phase_margin at 2, 6.3 and 20 pF at every corner
     - done. Worst margin 96.7 degrees at fast, 20 pF (CI, buffer schematic), and 92.4 degrees at ss_bcs_cold, 20 pF, at the crossings (``make crossings``, buffer schematic). The buffer is now compensated through its split input pair (finding 24)
   * - 5
     - The start-up budget left out the buffer's slew at the slow corner, which takes it to 19 to 20.5 us against 20 us.
     - medium
     - Miller capacitor of about 4.5 pF for about 0.3 V/us at the slow corner.
     - row startup (40 samples at slow)
     - done. Worst of 40 samples at slow is 13.18 us (CI, extracted core)
   * - 6
     - The mismatch budget counted M1's threshold twice and gave 0.8% where the loop gain of the core gives 1.3%.
     - medium
     - M1 of at least 6 um2 and PMOS mirror devices of at least 20 um2.
     - row mismatch (40 samples at slow); 300 samples and a run with +10 mV on M1's threshold (outside CI)
     - done. Sigma is 0.598% of nominal on 300 samples at slow, VREF 0.6760 to 0.6989 V (``make mismatch``, extracted core). +10 mV of threshold on every unit of M1 moves VREF by 20.1 mV at slow, a gain of 2.01 against the 2.55 of the budget (``make runs/results/threshold-slow.txt``, schematic core). The row mismatch gives 0.604% on the 40 samples of CI (extracted core)
   * - 7
     - A part stuck at zero current ends near 0 V and meets "within 1% of final" at once, and a kick read as a tiny negative number meets a lone maximum.
     - medium
     - A run counts as settled only if VREF ends in 0.55 to 0.75 V and R0 carries more than a quarter of its typical drop, otherwise it reports its own length. The kick is printed as an absolute value.
     - startup bench and its measurement tests (dead trace, starved core, negative kick); the planted fault tests/faults/startup_gate_on_enb.patch, the start-up device's gate drawn on enb in the layout script and the schematic, which must fail a row (startup at first, bias_typical since finding 28)
     - done. With the fault every one of the 40 samples at slow stays dead, with 1.9 to 2.0 uV across R0 and VREF at 0.677 to 0.679 V, inside the window, and the bench prints the run's 60 us (start-up fault notes, extracted core). The faults check caught it on the startup row, failing at 60 us on all 40 samples, until it was aimed at bias_typical, which it now fails at 99.99% (CI, extracted core; findings 20 and 28)
   * - 8
     - Once the core is drawn, the ends of R0 and of the start-up resistor become unnamed nets and the kick can't be read.
     - medium
     - Label those nets in the layout with their schematic names (rtop, RB, sua, sub).
     - startup bench on the extracted core
     - done. rtop, RB, sua and sub are labelled on metal in the top cell of the drawn core, and the startup bench reads its kick on the extracted core at every corner of CI and at the crossings (``make crossings``)
   * - 9
     - The ladder's span is taken from the resistor crossings, but a code scales the corner's own overdrive. At ff with rppd at wcs the overdrive is 0.128 V and the end code adds only 71 mV of the 83 mV needed.
     - high
     - Set the span from ff with wcs and ss with bcs plus three sigma of mismatch, grading the steps for the overdrive there.
     - row trim_accuracy; trim search at the crossings (outside CI)
     - done. At 27 C ff with rppd at wcs reaches 0.6622 V (+2.3% of nominal) at code 31 and ss with rppd at bcs 0.6336 V (-2.1%) at code 0. On 40 samples each, code 31 spans 0.6535 to 0.6690 V and code 0 spans 0.6251 to 0.6406 V, so nominal lies inside every sample's range, and every sample trims to within 0.47% (``make mismatch``, extracted core)
   * - 10
     - A slow-corner part trimmed down to nominal runs at about a quarter of the typical current, and its buffer then slews for about 10 us, for 22 to 27 us of start-up.
     - medium
     - The startup bench ramps a second part, set to the code that the trim search picks at the slow corner (01000 on the final ladder, 01010 on the first), beside the midscale part and prints the worse of the two. The stacked core's overdrive goes as R to the power -0.71, not as 1/R, so the trimmed part keeps more current than the plan's estimate.
     - row startup (40 samples at slow, two parts each)
     - done. Of 40 samples at slow, trimmed parts (code 8) settle in 11.24 to 13.18 us and midscale parts in 11.30 to 13.18 us (CI, extracted core)
   * - 11
     - A drift or line sweep that converges in the zero-current state prints about 0 ppm/C or 0 mV and passes.
     - medium
     - The drift and line benches reject a sweep in which any point has VREF under 0.3 V or R0's drop under a quarter of typical, and then give no figure.
     - tests of the live check (a dead point, a starved point); drift and line rows
     - done
   * - 12
     - With the core's gates at 0.2 um a ladder of 10 to 175 um of rppd leaves ff with rppd at wcs at 0.646 V on its highest setting, so about 30% of such parts can't reach nominal within 0.6% once mismatch (5.2 mV sigma) is counted.
     - high
     - Grade the ladder from the crossings plus three sigma of mismatch. The generated ladder reaches +16.1% and -17.2% of nominal at typical, with 6.9 mV steps.
     - row trim_accuracy; trim search on 40 samples at the crossings (outside CI)
     - done. The final ladder, graded from the crossings of the re-centred core plus three sigma of 0.598%, spans 0.5638 to 0.7452 V at typical (-12.8% to +15.3% of nominal, from the core's curves, ``make generated``). On 40 samples at slow, fast and both resistor crossings every part trims to within 0.48% of nominal (``make mismatch``, extracted core)
   * - 13
     - The kit's lv NMOS gives more current per um in a wide finger. M1 (one 2 um finger) against M2 (one 16 um finger) is an effective K of 14.7, not 8. With 1 um fingers as drawn, VREF falls from 0.647 to 0.616 V at typical, the sinks are 27.6% low and ff with rppd at wcs falls to 0.539 V.
     - high
     - Every ratio by finger count at one finger width, as drawn. The core is re-centred with those devices, then the nominal, ladder and budgets are redone.
     - core_ztc at the three corners with the drawn units; every row; LVS of the drawn core; tests/test_netlist.py, which fails on any MOS finger wider than 10 um in spice/
     - done. M1, M2 and the cascode-bias copy are written as the drawn units of 17 gates of 1.1 by 0.19 um (2, 16 and 1 units, with 6 dummies), and the core is re-centred with R0 of 78 um and a midscale ladder of 43.7 um. VGN at 27 C is 0.6466, 0.6858 and 0.6081 V at typical, slow and fast and 0.5697 V at ff with rppd at wcs (extracted core, ``make core-curves``). VREF at ff with rppd at wcs, 1.32 V, 85 C is 0.571 V (``make runs/results/vref-ff_wcs_hot.txt``, extracted core). tests/test_netlist.py passes, LVS of the drawn core matches
   * - 14
     - PMOS fingers of 20 um lie outside the kit's PCells and give 0.256 uA/um against 0.360 at 10 um. The buffer's bias copy carries 0.57 of the core current, not 0.4, and the supply reaches 88.9 uA at typical and 110 uA at fast.
     - high
     - Fingers of at most 10 um and equal finger widths on every mirror and copy.
     - tests/test_netlist.py; rows supply_current and bias_typical; buffer notes redone
     - done. The mirror, its cascodes, the bias copy and the buffer's bias are 4 um fingers, the copies ratioed by finger count, and the sinks and their diode 1 um fingers. At typical the sinks are 2.1% off 5 uA, IBUF is 2.52 uA and the supply 83.3 uA (``signoff sim signoff/ashref.toml vref --corner typical --samples 0``, extracted core); the buffer notes carry its loop at 0.63, 2.52 and 6.55 uA
   * - 15
     - The cascode bias diode (2.6/4 um, strong inversion) does not track the moderate-inversion mirror. M4C is 18 mV below saturation at fast, midscale, and 74 mV below at ff with rppd at wcs, code 28.
     - medium
     - A bias diode of the mirror's own length, in moderate inversion, sized for the current it carries.
     - margins of M3, M4, M3C and M4C at slow, fast and the resistor crossings, codes 0, 16 and 31, recorded in the core notes
     - done. XMPB is one 3.3 by 4 um finger, the mirror's length, carrying half the branch current at 2.4 times the mirror's current density. Within two codes of every corner's trim pick, M3, M4, M3C and M4C keep at least 33.6 mV (M3 at ss with rppd at bcs, code 0) and M4C 34.2 mV at ff with rppd at wcs (``signoff sim runs/crossings.toml core_margins --corner CORNER --samples 0 --schematic --at trimcode=...``, table in the core notes). Below 30 mV only at codes that the corner never keeps: M4C 23.9 and 28.4 mV at code 0 at the hot corners, M3 28.4 mV at slow code 0, M3C at code 31 at typical, slow and ss with rppd at bcs
   * - 16
     - Steps at fast are 7.3 to 8.1 mV (up to 1.25% of nominal), so a part mid-step above code 25 is left 0.60 to 0.62% off, and the trim row sees one part. The search printed an unsettled dwell and went on.
     - high
     - Regrade the ladder after the re-centring so that no step exceeds 1.2% of nominal at any corner or crossing. The search fails, with no figure, when any dwell moves by more than a tenth of the smallest step over its last 30%, and the low codes dwell 2 us.
     - tests of the settle check in tests/test_trim.py; trim search on 40 samples at slow, fast and both resistor crossings (make mismatch)
     - done. The regraded ladder's largest step is 1.13% of nominal, at fast (from the core's curves, ``make generated``). Its smaller steps lowered the settle limit to about 0.47 mV at slow, where code 8, at the end of a run of 1 us dwells, moved 0.48 to 0.61 mV, so the codes below midscale now dwell 2 us (trim notes). On 40 samples at slow, fast and both resistor crossings every dwell settled, the largest movement being 0.303 mV against 0.473 mV, and every part trims to within 0.48% (``make mismatch``, extracted core). On the samples the largest step is 7.76 mV at fast, 1.20% of nominal
   * - 17
     - The startup bench ramps its second part at code 01010 at every corner. At ff with rppd at wcs, 1.32 V, 85 C that part ends at 0.526 V, alive and settled in 10.3 us, but the 0.55 to 0.75 V window made the bench report 60 us and no kick.
     - medium
     - A part at a code other than midscale counts as alive when R0 carries more than a quarter of its typical drop and VREF ends above 0.3 V. The window stays for the midscale part. The second part's code is the deck parameter trimcode, so the bench can also ramp it at codes 0 and 31.
     - tests/test_settle.py (an alive trimmed trace at 0.526 V, dead and starved ones, the post-script on both); startup at the crossings (make crossings)
     - done. At ff with rppd at wcs, 1.32 V, 85 C the second part (code 8, the slow corner's pick) ended at 0.5257 V, alive, when the finding was closed. With the present buffer the bench prints 6.45 us and a kick of 0.00014% there (``make runs/results/startup-ff_wcs_hot.txt``, extracted core), and the other four crossings settle in 7.88 to 11.74 us (``make crossings``, extracted core). 40 samples at slow with the second part at codes 0 and 31 settled in 11.16 to 13.69 us on the circuit before the split pair (``make mismatch``, extracted core)
   * - 18
     - .noise with each device's share: M3 and M4 give 69 uV each, 86% of the noise power. M1's stack gives 28 uV, the buffer pair and loads 12 to 13 uV each and R0 5.8 uV.
     - medium (stretch row)
     - More gate area on M3, M4 and their copies: four fingers of 4 by 4 um (64 um2 each, against 20 um2 before), whose W/L of 4 also keeps the cascode headroom of finding 15.
     - noise row; the noise breakdown kept in the core notes
     - done. M3 and M4 are 64 um2 each in four 4 by 4 um fingers. The output noise is 62.1 uV rms at typical (CI, extracted core), so the stretch row is met. M3 and M4 give 27.1% of the noise power each, M1's units 25.6%, the buffer 17.0% and the rppd resistors about 2% (``signoff sim runs/crossings.toml noise_devices --corner typical --samples 0 --schematic``, breakdown in the core notes)
   * - 19
     - The stability bench read the phase margin at the first downward unity crossing only, so a later crossing with less margin would pass unseen (none has been found). Separately, measure/trim.py kept three readers (read_start, read_points, by_code) that only their own tests called.
     - low
     - The bench lists every downward crossing and prints the smallest margin. The three readers and their tests are removed.
     - tests/test_phase.py (two crossings with the worse one first and second, through the measurement and the post-script); row phase_margin
     - done. At ss with rppd at bcs, 1.08 V, -20 C the bench finds one crossing at each load, 92.43 degrees at 20 pF with the present buffer (``make runs/results/stability-ss_bcs_cold.txt``, buffer schematic)
   * - 20
     - With the start-up fault planted, every sample printed the same settle time (the run's 60 us) and nothing else, so signoff read the row as one whose mismatch does not act and could not count the fault as caught.
     - low
     - The post-script prints the smaller final R0 drop of the two parts (vr0_end_mv) beside the settle time on every run, so a dead part still shows its mismatch.
     - tests/test_settle.py (the drop printed for live and dead parts and in both orders); the faults check of CI
     - done. ``signoff sim signoff/ashref.toml startup --corner slow --samples 4`` on a patched copy reports the row missed on all four samples (start-up fault notes, extracted core), and the faults check caught the fault on all 40 samples until it was aimed at bias_typical (finding 28)
   * - 21
     - A model with a threshold linear in temperature and a plain power law for the current factor, both fitted to the core at midscale, was 3.2 mV low at 85 C and 1.7 mV high near 27 C at typical, against 2 mV for model_agreement. One threshold and current factor for every code was 16 mV off at code 0, because the core's inversion level follows the code.
     - medium
     - The model's threshold gains a quadratic term and the mobility exponent a term in ln(T/T0), and both the threshold and the current factor gain terms in the log of the resistance ratio to midscale, all set from the core's block runs at each corner.
     - row model_agreement at every corner; code_err_mv printed by the model bench
     - done. err_mv is 0.093, 0.062 and 0.194 mV at typical, slow and fast (CI, model against the extracted core), and the model's VGN is within 2.50, 1.18 and 3.75 mV of the core runs at codes 0, 8, 16, 24 and 31 (model notes, extracted core)
   * - 22
     - The drift deck with TRIM forced to the code that the trim search picks gave 57.8, 173.9 and 270.6 ppm/C at typical (code 16), slow (code 8) and fast (code 21). The drift row is specified before trim, so no row failed, but every shipped part is trimmed.
     - high
     - The trim bench sweeps the part from -20 to 85 C at the code that it found and prints its drift, held to 250 ppm/C by the stretch row trimmed_drift. No re-centring was made. After trim the overdrive at 27 C is the target less the unit's threshold, so the trimmed slope follows the corner's threshold, and a balanced centring of the zero-TC point would still leave about 237 ppm/C for nominal parts and near 280 ppm/C at three sigma. A second, temperature trim is the way past it (notes on trimmed drift).
     - stretch row trimmed_drift at every corner; the trim bench at the five crossings and the leakage bench at ff, 85 C (outside CI)
     - open, in signoff/pending. 55.0, 177.0 and 265.9 ppm/C at typical, slow and fast (CI, extracted core), so the aim is missed at fast after three recorded attempts, all measurement and analysis. At the five crossings it is 88.8 to 283.4 ppm/C, missed at both ff crossings (``make crossings``, extracted core). The open taps, power-down switches and start-up path leak 0.12% of the core current at ff, 85 C, which moves the drift by at most 6 ppm/C (leakage bench, schematic core; notes on trimmed drift)
   * - 23
     - The buffer's sink is class A and follows the core current, and no figure stated it. At slow, code 8, 20 pF, +40 uA held drove VREF to 1.44 V.
     - medium
     - A kick bench in both directions at 2 and 20 pF and codes 16 and 0, and the source and sink limits stated over corners and codes. The sink stays class A, because even at the lowest core current (slow, code 0) it brings VREF back within 0.6 mV in 0.54 us, well inside the 2 us aim.
     - kick bench and the stretch row kick_recovery at every corner; tests/test_recovery.py; output limits from benches/design/output_limits.py (outside CI)
     - done. A 2 pF capacitor from VSS or VDD is back within 0.6 mV in at most 0.589, 0.543 and 0.534 us at typical, slow and fast (CI, extracted core). The sink holds VREF within 1% up to 16.5 uA at slow, code 0, and 39.7 uA at typical, midscale (datasheet, extracted core)
   * - 24
     - Supply rejection collapsed above 10 kHz: 44.2, 21.0 and 3.3 dB at 1 kHz, 100 kHz and 1 MHz at typical, 20 pF, because the Miller capacitor tied the drive's gate to VREF above the loop's bandwidth.
     - high
     - The paths were split by benches/design/psrr_paths.py (buffer notes). Each pair device is split into two halves of its length, and the compensation capacitor returns to the node between the halves, so the drive's gate follows VDD. The nulling resistor is gone, and 2 uA more through each upper half keeps the loop's zero above its crossing.
     - psrr bench with a live operating point proven from a settled transient, and its supply-step case, at every corner and at 2 and 20 pF; the stretch rows psrr_low, psrr_100k and psrr_1meg; tests/test_psrr.py
     - done. At least 41.7 dB up to 10 kHz, 38.1 dB at 100 kHz and 21.9 dB at 1 MHz at every corner and load, a 100 mV supply step moves VREF by at most 9.8 mV and it is back within 0.6 mV in 0.36 us (CI, extracted core). Phase margin is at least 96.7 degrees (CI, buffer schematic), and supply_current 87.9 uA (CI, extracted core)
   * - 25
     - With EN held at 0.6 V the IP drew 30.2 uA with VREF at 0, and on a supply ramp it started, collapsed and drew up to 113 uA. Nothing held an undriven EN low.
     - medium
     - A weak pull-down on EN inside the IP: four 0.15 by 10 um NMOS gates in series with their gates on VDD, in the bias outputs. It draws 0.61 uA at typical while EN is high. A stack of eight gates coupled the supply ramp into EN and half-enabled the IP on the way up (top-level notes).
     - en_open deck with EN connected to nothing from power-up, at every corner, and its stretch rows en_open_current, en_open_vref and en_open_sel
     - done. At most 0.250 uA, 0.018 mV and no decoder output high at every corner (CI, extracted core). The same deck on a copy without the pull-down reads 30.2, 9.2 and 101.7 uA at typical, slow and fast (top-level notes, extracted core)
   * - 26
     - The model agrees within 2 mV only at midscale; over codes and temperatures its error reaches 5.1 mV.
     - medium
     - Not taken up yet. The model bench keeps its midscale sweep for model_agreement.
     - model bench (code_err_mv)
     - open, not yet built (listed in signoff/pending)
   * - 27
     - Two clean-clone runs of .ci/run ended SIGNOFF FAIL. The kit's PCell library writes its preprocessed modules under the temporary folder with fixed names, so the R0 fault's layout build, run beside the start-up fault's, lost a module, went on, and the fault was judged on the unpatched layout.
     - high
     - Every KLayout run goes through scripts/klayout_build.py, which gives it its own temporary folder under build/tmp, removes the old GDS first and fails when KLayout exits non-zero, prints an error or leaves no GDS.
     - tests/test_klayout_build.py (a script that writes its GDS, one that loses a module and goes on, and one that writes nothing); the faults check of CI
     - done. Three clean-clone runs of .ci/run, at b14e783, 0046b8e and ee57b31, caught every planted fault (4 of 4 in each), the R0 fault at 23.3% on bias_typical in the runs at b14e783 and ee57b31, whose reports were read item by item (CI, extracted core)
   * - 28
     - The start-up fault reran the 40-sample start-up row with dead cores running all 60 us, 646 s of a 22.5-minute CI run.
     - low
     - The fault is judged by bias_typical, because a dead core's sinks carry nothing while its VREF can sit inside the vref window. The vref bench also reads at 30 us, where every figure it prints already holds its value at 60 us.
     - the faults check of CI; CI time in the README
     - done. The start-up fault fails bias_typical at 99.99%, the four faults take 24 s, and .ci/run took 685, 694 and 709 s on clean clones of b14e783, 0046b8e and ee57b31 (CI)
   * - 29
     - A search on DC points can pick a dead part: a dead core ends near 0.678 V at slow, inside the window, and some codes' operating points fall into the zero-current state.
     - high
     - The trim bench's own transient search finds the code, refuses every code whose R0 drop is below a quarter of typical, and sweeps temperature from the chosen code's own settled state after a live check.
     - trim bench at every corner; tests/test_trim.py (a dead code at 0.678 V and a sweep whose R0 drop collapses)
     - done. The bench finds codes 16, 8 and 21 at typical, slow and fast and prints their trimmed drift (CI, extracted core)
   * - 32
     - The buffer's loop had 6 to 8 dB of gain margin, and the phase-margin bench could not see it. Above its first unity crossing (3.2 MHz, 97.7 degrees at typical, 20 pF) the loop gain levelled off between -2.3 and -4 dB from 5 to 15 MHz while its phase fell through -180 degrees: 6.2 dB and a peak of 1/\|1+T\| of 2.10 at fast, 20 pF, and 5.8 to 8.2 dB over the other loads and codes 0 and 31.
     - high
     - The capacitor returns to the source of a common-gate device of its own (XMcomp), whose drain is STAGE1 and whose sinks are six stacks of three bias units (1.9 times the bias), with a twin on the mirror side. None of the capacitor's current now leaks through the pair's lower halves to the mirror side. The attempts on the split pair (boost sinks two and four times as wide, a tail of two units in series, other capacitors, drive and split lengths) are in the buffer notes.
     - stability bench prints gain_margin_db and loop_peaking, held by the stretch rows gain_margin and loop_peaking (at least 10 dB, at most 1.5) at 2, 6.3 and 20 pF and gain_margin_codes and loop_peaking_codes at 2 and 20 pF with codes 0 and 31; buffer_ac at three bias levels; tests/test_phase.py (a loop with 6.02 dB of margin, a phase that never reaches -180 degrees, a loop that is not a negative-feedback loop, a garbled file, a known peak)
     - done. At least 18.79 dB of gain margin and at most 1.214 of peaking at every corner, load and code, with 91.66 degrees of phase margin at worst (CI, schematics). At the five crossings at least 19.13 dB and at most 1.212 (``make crossings`` at 2021363, schematics). The buffer alone gives at least 18.4 dB at 0.25, 1 and 2.6 times its bias (buffer_ac, buffer schematic)
   * - 33
     - Supply rejection was benched at midscale only, and missed its 1 MHz aim at code 0: 19.60 dB at slow, 20 pF (VGN 21.2 dB). Swept to 1 GHz, VREF passed the supply almost whole near 10 MHz (2.9 dB), where the bench's "worst to 10 MHz" was the sweep's end.
     - medium
     - The psrr bench takes the trim code from the run, sweeps to 100 MHz and prints the worst over the sweep with its frequency. Inside the buffer, 25 kOhm of rppd and a 1.6 pF MIM in front of the pair keep the supply that the pair's gates couple from STAGE1 and the mirror off VGN. Its pole near 4 MHz leaves the trim search's dwells settled (a 100 kOhm filter failed the settle check at slow). The core is not changed.
     - psrr rows at 2 and 20 pF with codes 16 and 0 at every corner, the supply step at both codes; trim_accuracy; kick at code 0; startup; noise
     - done. At least 40.94 dB to 10 kHz, 33.49 dB at 100 kHz and 21.30 dB at 1 MHz at every corner, load and code (CI, extracted core). The worst over the sweep is 13.0 dB at 10 MHz at 20 pF and 5.1 dB at 31.6 MHz at 2 pF (slow, code 0)
   * - 34
     - A kick rang. In CI's run at typical, 2 pF, code 16, the kick from VSS pulled VREF from 0.6466 to 0.379 V, the drive lifted it to 1.175 V, and it rang at about 33 MHz (0.677, 0.617, 0.654, 0.633 V) before settling.
     - medium
     - Follows finding 32. The kick bench prints the largest excursion above and below VREF and the number of exits from a +-10 mV band after each kick.
     - kick rows at 2 and 20 pF with codes 16 and 0; tests/test_recovery.py (a ringing trace with known excursions and exits); the datasheet's plot of the case
     - done. The overshoot to 1.17 V at 2 pF stays, because it is the drive slewing while the pair is fully steered. VREF then rings at about 40 MHz, each swing about half the one before, and leaves the band four or five times at 2 pF and three times at 20 pF before it settles. Recovery is at most 1.065 us (slow, 2 pF, code 0) against 2 us (CI, extracted core)
   * - 35
     - ``.ci/run`` failed before any test where python3 is the distribution's own: ``python3 -m pip install pytest`` stopped with "externally-managed-environment".
     - medium
     - ``.ci/run`` makes a virtual environment in build/venv with the system's site packages (so the kit-rule script still imports klayout), installs pytest into it, puts it first on PATH and checks that it imports klayout.db and pytest. It installs python3-venv from the distribution when the venv module is missing.
     - ``.ci/run`` on a clean clone with the system's PATH only
     - done. At b7916ad, with HOME empty and PATH=/usr/local/bin:/usr/bin:/bin (python3 the distribution's 3.13), ``.ci/run`` ran every test and ended SIGNOFF PASS on both configurations in 764 s on 8 cores (852 s at bbfa5bc)
   * - 40
     - The benches were 31 files of five kinds in one folder, so a reader could not tell which benches sign a row off, and EN reaches the power-down gates of the core and the buffer as the pin itself, with no input levels stated.
     - medium
     - The benches are sorted by kind with a README in each folder: those that rows judge in benches/, their post-scripts in benches/post/, the design benches in benches/design/, the shared testbeds and helpers in benches/common/, the SystemVerilog testbenches in rtl/tb/ and model/tb/, and the core's curves in runs/. The design bench en_levels sweeps EN slowly up and down after power-up at every corner, and the datasheet states EN's input levels beside those of the kit's inverter. A buffered EN (one inverter pair in the bias outputs) comes with the core's rework for drawing.
     - the values.csv files and the planted faults' figures of a clean-clone ``.ci/run`` before and after the move; the en_levels bench at every corner (top-level notes)
     - done for the move and the levels. At b63fe3d, after the move, ``.ci/run`` on a clean clone wrote values.csv files identical to those of the run at b7916ad, and every planted fault failed its row with the same figure, in 771 s on 8 cores. EN's levels fall outside a standard cell's own: the IP is off up to 0.381, 0.496 and 0.242 V and VREF within 0.1% from 0.929, 0.667 and 1.209 V at typical, slow and fast, against the kit inverter's 0.529/0.678, 0.497/0.589 and 0.554/0.763 V (en_levels at 7c0302f, extracted core). The buffered EN is open until the core's rework.
   * - 41
     - A start-up sense device 3.4 sigma low let go before the core conducted, settling in 20.35 us at slow.
     - medium
     - Sense with one unit of M1.
     - row startup_sense_low
     - done. 13.91 us (CI, extracted blocks)
