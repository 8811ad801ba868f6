ASHREF start-up release against M1's current

.include benches/common/nominal.param
.include spice/ashref_core.spice

* M1's two units, the sense unit and the pull-up of the core, enabled, with M1's current swept
* The mirror and the start-up device are left out, so the current into VGN is M1's alone.
.csparam vdd = {vdd}
Vsupply VDD 0 {vdd}
Iin VDD VGN 0
XM1_1 VGN VGN 0 0 ashref_unit
XM1_2 VGN VGN 0 0 ashref_unit
XMSENSE startgate VGN 0 0 ashref_unit
XMSPULL startgate 0 VDD VDD sg13_lv_pmos w=0.15u l=30u

* a second pull-up into a bench source, for its current with startgate at VSS
Vpull pulled 0 0
XMPULL pulled 0 VDD VDD sg13_lv_pmos w=0.15u l=30u

.control
set num_threads=1
dc Iin 10n 3u 10n
let half = vdd / 2
meas dc release_a when v(startgate)=half fall=1
meas dc vgn_release find v(vgn) when v(startgate)=half fall=1
meas dc pull_a find i(vpull) at=1u
let release_ua = release_a * 1e6
let pull_ua = pull_a * 1e6
let ratio = release_a / pull_a
print release_ua pull_ua ratio vgn_release
.endc
.end
