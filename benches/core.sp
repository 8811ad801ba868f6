ASHREF core drift with the midscale ladder

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include spice/ashref_trim.spice

* supply through 1 Ohm, logic on its own rail, enable high
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VLOGIC vlogic 0 {vdd}
VENABLE enable 0 {vdd}
XDRIVE enable en vlogic 0 logic_drive

* core on its own ladder at midscale (10000), every other tap open
* the mirror's copies sink into VSS
XCORE vdd 0 en vgn 0 0 rb ashref_core
XLADDER rb 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vlogic 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ashref_trim

* start from the live state
.nodeset v(vgn)={vref_nom} v(xcore.vgp)={vdd - 0.55}

.control
set num_threads=1

* sweep downward so that each point starts from the live one before it
dc temp 85 -20 -2.5
let vr0 = v(xcore.rtop) - v(rb)
meas dc vgn_cold find v(vgn) at=-20
meas dc vgn_room find v(vgn) at=27
meas dc vgn_hot find v(vgn) at=85
let vgn_low = vecmin(v(vgn))
let vgn_high = vecmax(v(vgn))
let vr0_low = vecmin(vr0)

* give no figure when any point sits in the zero-current state
if (vgn_low < 0.3) | (vr0_low < 0.25 * vr0_typ)
  echo "error: core not alive somewhere in the sweep, VGN down to $&vgn_low V, R0 drop down to $&vr0_low V"
else
  let drift_ppm = (vgn_high - vgn_low) / (vgn_room * 105) * 1e6
  print vgn_cold vgn_room vgn_hot vr0_low drift_ppm
end
.endc

.end
