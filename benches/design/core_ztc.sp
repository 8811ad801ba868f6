* ASHREF core zero-TC bench

.include benches/common/fixtures.inc

* midscale trim ladder, same rppd width as R0
.param rtmid_len = 43.7u

* supply through 1 Ohm, logic on its own rail
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VLOGIC vlogic 0 {vdd}

* enable rises at 1 us with a 1 ns edge, and stays high for DC
VENABLE enable 0 DC {vdd} PWL(0 0 1u 0 1.001u {vdd})
XDRIVE enable en vlogic 0 logic_drive

* core, ladder sensed by a zero-volt source
* the mirror's copies sink into VSS
XCORE vdd 0 en vgn 0 0 rb ashref_core
VSENSE rb ladder 0
XRTMID ladder 0 0 rppd w=1u l={rtmid_len}

* live-state guess for the temperature sweep
.nodeset v(vgn)=0.65 v(xcore.vgp)=0.77 v(xcore.vcp)=0.57

.control
set num_threads=1

* start the core from EN and check it came up
tran 5n 40u
meas tran vgn_start find v(vgn) at=40u
meas tran isupply find i(vsupply) at=40u
let idd_ua = -isupply * 1e6
print vgn_start idd_ua

* sweep temperature from the live state
* The sweep runs downward because a cold first point can fail to converge at the
* slow corner and fall back to a transient operating point in the zero-current state.
dc temp 85 -20 -1
let vg = v(vgn)
let vr0 = v(xcore.rtop) - v(rb)
meas dc vgn_m20 find v(vgn) at=-20
meas dc vgn_27 find v(vgn) at=27
meas dc vgn_85 find v(vgn) at=85
meas dc icore find i(vsense) at=27
meas dc vr0_at27 find vr0 at=27
let icore_ua = icore * 1e6
let vr0_mv = vr0_at27 * 1e3

* find the extremum on the side the curve bends to
let bend = 1
if vgn_27 < (vgn_m20 + vgn_85) / 2
  let bend = -1
end
let count = length(vg)
let index = 0
let best = 0
let extreme = vg[0] * bend
while index < count
  if vg[index] * bend > extreme
    let extreme = vg[index] * bend
    let best = index
  end
  let index = index + 1
end
let ztc_c = 85 - best
print vgn_m20 vgn_27 vgn_85 ztc_c icore_ua vr0_mv
.endc

.end
