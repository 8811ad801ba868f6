ASHREF sink compliance and disabled current

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

.param ramp_start = 20u
.csparam ramp_start = {ramp_start}
.csparam tstop = 40u

* supply through 1 Ohm, the IP's own current read from Vip
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 1
Vip VDD VDDIP 0
Xdut VDDIP 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IB0 IB1 IB2 IB3 ashref

* EN low until 5 us, then high, midscale trim (10000)
Ven ENIN 0 PWL(0 0 5u 0 5.001u {vdd})
Xdrive_en ENIN EN VDD 0 logic_drive
Xdrive_t0 0 TRIM0 VDD 0 logic_drive
Xdrive_t1 0 TRIM1 VDD 0 logic_drive
Xdrive_t2 0 TRIM2 VDD 0 logic_drive
Xdrive_t3 0 TRIM3 VDD 0 logic_drive
Xdrive_t4 VDD TRIM4 VDD 0 logic_drive
Xramp VREF 0 ramp_input cload=6.3p

* column loads, each IB pin pulled below its load by a source in series
* The sources hold 0 V until ramp_start, so each pin first sits where its load puts it, then they
* rise by vdd - 0.45 V over 20 us, slowly enough that the pins' capacitance carries under 1 nA.
Vdrop0 LOAD0 IB0 PWL(0 0 {ramp_start} 0 {ramp_start + 20u} {vdd - 0.45})
Vdrop1 LOAD1 IB1 PWL(0 0 {ramp_start} 0 {ramp_start + 20u} {vdd - 0.45})
Vdrop2 LOAD2 IB2 PWL(0 0 {ramp_start} 0 {ramp_start + 20u} {vdd - 0.45})
Vdrop3 LOAD3 IB3 PWL(0 0 {ramp_start} 0 {ramp_start + 20u} {vdd - 0.45})
Xsink0 VDD LOAD0 0 sink_load
Xsink1 VDD LOAD1 0 sink_load
Xsink2 VDD LOAD2 0 sink_load
Xsink3 VDD LOAD3 0 sink_load

.control
set num_threads=1
save v(vref) i(vip) v(ib0) v(ib1) v(ib2) v(ib3) i(vdrop0) i(vdrop1) i(vdrop2) i(vdrop3)
tran 100n $&tstop 0 100n

* fail on a run that stopped short
let last = length(time) - 1
let stopped = time[last]
if stopped lt tstop * 0.999
  echo Error: the transient stopped at $&stopped s
  unlet last
end

* read the IP with EN low, just before EN rises
meas tran idd_off_a find i(vip) at=4.9u

* read the enabled IP at the load's own voltage, just before the pins are pulled down
let nominal = ramp_start - 0.1u
meas tran vref_on_v find v(vref) at=$&nominal
if (vref_on_v lt 0.55) | (vref_on_v gt 0.75)
  echo Error: VREF is $&vref_on_v V after EN rose, the IP did not come up
end

* find each sink's current at its load, and the pin voltage where it falls to 95% of that
let sink = 0
while sink < 4
  meas tran sink_current$&sink find i(vdrop$&sink) at=$&nominal
  meas tran pin_voltage$&sink find v(ib$&sink) at=$&nominal
  let target = 0.95 * sink_current$&sink
  meas tran knee_voltage$&sink find v(ib$&sink) when i(vdrop$&sink)=$&target fall=1 td=$&ramp_start
  let sink = sink + 1
end

* take the worst of the four
compose knees values $&knee_voltage0 $&knee_voltage1 $&knee_voltage2 $&knee_voltage3
let compliance_v = vecmax(knees)
print compliance_v
.endc
.end
