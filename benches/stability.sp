ASHREF buffer loop gain at the top cell

.include benches/nominal.param
.include benches/fixtures.inc
.include spice/ashref.spice

.param cload = 6.3p

* supply, enable high, midscale trim (10000)
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 1
Ven ENIN 0 {vdd}
Vlow LOW 0 0
Vhigh HIGH 0 {vdd}
Xdrive_en ENIN EN VDD 0 logic_drive
Xdrive_t0 LOW TRIM0 VDD 0 logic_drive
Xdrive_t1 LOW TRIM1 VDD 0 logic_drive
Xdrive_t2 LOW TRIM2 VDD 0 logic_drive
Xdrive_t3 LOW TRIM3 VDD 0 logic_drive
Xdrive_t4 HIGH TRIM4 VDD 0 logic_drive

* top cell with the buffer loop broken at INN
Xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF INN IB0 IB1 IB2 IB3 ashref_open
Vloop INN VREF dc 0 ac 1

* loads
Xramp VREF 0 ramp_input cload={cload}
Xsink0 VDD IB0 0 sink_load
Xsink1 VDD IB1 0 sink_load
Xsink2 VDD IB2 0 sink_load
Xsink3 VDD IB3 0 sink_load

* start from the live state, checked below before the loop gain is written
.nodeset v(xdut.vgn)={vref_nom} v(xdut.vgp)={vdd - 0.55}

.control
set num_threads=1
save v(vref) v(inn) v(xdut.xcore.rtop) v(xdut.rb)

* write the loop gain only from a live operating point
op
let vref_op = v(vref)
let vr0_op = v(xdut.xcore.rtop) - v(xdut.rb)
if (vref_op < 0.3) | (vr0_op < 0.25 * vr0_typ)
  echo "error: the core is not alive at the operating point, no loop gain written"
else
  ac dec 50 10 1g
  let loop = -v(vref) / v(inn)
  wrdata loop_gain.txt loop
end
.endc

.end
