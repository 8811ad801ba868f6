# Top cell and benches

The top cell (spice/ashref.spice) wires the five leaves as the block diagram shows. `ashref_open` brings out the buffer's inverting input for the stability bench, and `ashref` closes it on VREF. Estimated wire loads of 10 to 30 fF sit on the nets between blocks. Every bench hangs the same loads on the IP through `ashref_testbed` in benches/fixtures.inc: the supply through 1 Ω, EN and TRIM through sg13g2_buf_1 from sources with 1 ns edges, the ramp input (MIM capacitor and 200 kΩ of rppd) on VREF, and on each sink a diode-connected PMOS with 5 pF of MIM line.

The bias outputs (spice/ashref_biasout.spice) copy the core branch 1:1 with M3 and M3C repeated, into an NMOS diode that four sinks mirror. The buffer's 2 µA bias is a cascoded PMOS copy at 2/5 of the core branch, sourced into the buffer's own diode.

## Design failures met

**Sinks 6% high.** Each sink's drain sits near 0.65 V, set by its column load, while the reference diode sits near 0.4 V. Even at 12 µm by 12 µm an lv NMOS passes 6% more current across that difference (a raw ngspice operating point at typical). The diode is therefore 4.4 µm wide against 4 µm for each sink, which also takes out the 2.8% by which the core branch exceeds 5 µA. The worst sink is then 0.9% from 5 µA at typical (schematic, the run that the README's results table names). A cascode was not used, because each sink's drain sits at only 0.53 V at the slow corner (schematic, a raw ngspice run of the vref deck), which leaves too little room above a 0.4 V diode for a cascode by estimate.

**Line sweep dead at the slow corner.** The operating point at ss, 1.08 V, −20 °C failed in gmin and source stepping and then in the transient operating point. The sweep now starts at 1.32 V and runs down to 1.08 V, where the operating point converges from the same .nodeset.

**Stability operating point at the slow corner.** After the graded ladder went in, the stability bench's operating point at ss, 1.08 V, −20 °C failed in every ngspice method (gmin stepping, source stepping and the transient operating point), also with .nodeset values on a dozen analog nodes. With every node set from a settled transient it converges at once, so the stability bench is now a command bench that runs the transient first (doc/notes/buffer.md).

**Start-up run stopped with "timestep too small".** One mismatch sample of 40 at the slow corner stopped at 15 µs on the supply node. A shunt of 1 TΩ from every node (`rshunt=1e12` in the configuration's options) lets it finish, and its figures agree with a run at half the time step (raw ngspice runs of that sample, 15.51 µs both). The shunt draws at most about 1 pA a node.

**Trim search over 30 s.** One transient through all 32 codes took about 40 s, because each code change costs about a second. The search now runs in four transients of at most eight codes each, starting each from midscale, which keeps every run near 13 s at typical (`signoff sim signoff/ashref.toml trim --corner typical --samples 0`, 54 s for all four).
