ASHREF leakage of the core's and the ladder's off switches

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include spice/ashref_trim.spice

.param trimcode = 16
.csparam trimcode = {trimcode}

* supply through 1 Ohm, logic on its own rail, enable high
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VLOGIC vlogic 0 {vdd}
VENABLE enable 0 {vdd}
XDRIVE enable en vlogic 0 logic_drive

* one tap select high, as the decoder drives it for trimcode
VSEL0 sel0 0 {trimcode == 0 ? vdd : 0}
VSEL1 sel1 0 {trimcode == 1 ? vdd : 0}
VSEL2 sel2 0 {trimcode == 2 ? vdd : 0}
VSEL3 sel3 0 {trimcode == 3 ? vdd : 0}
VSEL4 sel4 0 {trimcode == 4 ? vdd : 0}
VSEL5 sel5 0 {trimcode == 5 ? vdd : 0}
VSEL6 sel6 0 {trimcode == 6 ? vdd : 0}
VSEL7 sel7 0 {trimcode == 7 ? vdd : 0}
VSEL8 sel8 0 {trimcode == 8 ? vdd : 0}
VSEL9 sel9 0 {trimcode == 9 ? vdd : 0}
VSEL10 sel10 0 {trimcode == 10 ? vdd : 0}
VSEL11 sel11 0 {trimcode == 11 ? vdd : 0}
VSEL12 sel12 0 {trimcode == 12 ? vdd : 0}
VSEL13 sel13 0 {trimcode == 13 ? vdd : 0}
VSEL14 sel14 0 {trimcode == 14 ? vdd : 0}
VSEL15 sel15 0 {trimcode == 15 ? vdd : 0}
VSEL16 sel16 0 {trimcode == 16 ? vdd : 0}
VSEL17 sel17 0 {trimcode == 17 ? vdd : 0}
VSEL18 sel18 0 {trimcode == 18 ? vdd : 0}
VSEL19 sel19 0 {trimcode == 19 ? vdd : 0}
VSEL20 sel20 0 {trimcode == 20 ? vdd : 0}
VSEL21 sel21 0 {trimcode == 21 ? vdd : 0}
VSEL22 sel22 0 {trimcode == 22 ? vdd : 0}
VSEL23 sel23 0 {trimcode == 23 ? vdd : 0}
VSEL24 sel24 0 {trimcode == 24 ? vdd : 0}
VSEL25 sel25 0 {trimcode == 25 ? vdd : 0}
VSEL26 sel26 0 {trimcode == 26 ? vdd : 0}
VSEL27 sel27 0 {trimcode == 27 ? vdd : 0}
VSEL28 sel28 0 {trimcode == 28 ? vdd : 0}
VSEL29 sel29 0 {trimcode == 29 ? vdd : 0}
VSEL30 sel30 0 {trimcode == 30 ? vdd : 0}
VSEL31 sel31 0 {trimcode == 31 ? vdd : 0}

* core on its own ladder
* the mirror's copies sink into VSS
XCORE vdd 0 en vgn 0 0 rb ashref_core
XLADDER rb 0 vlogic sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ashref_trim

* start from the live state
.nodeset v(vgn)={vref_nom} v(xcore.vgp)={vdd - 0.55}

.control
set num_threads=1
op

* refuse the zero-current state before reading any current
let vgn_v = v(vgn)
let vr0_op = v(xcore.rtop) - v(rb)
if (vgn_v < 0.3) | (vr0_op < 0.25 * vr0_typ)
  echo "error: core not alive at the operating point, VGN $&vgn_v V, R0 drop $&vr0_op V"
else

  * add up the drain currents of both halves of every tap
  * ide is the whole drain terminal current (channel, junction and gate), not the channel alone.
  let tap_on_ua = 0
  let taps_open_na = 0
  let tap_open_worst_na = 0
  let pmos_halves_na = 0
  let pmos_worst_na = 0
  let ladder_max_mv = v(rb) * 1e3
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let code = $k
    let nmos = abs(@n.xladder.xmn{$k}.nsg13_lv_nmos[ide]) * 1e9
    let pmos = abs(@n.xladder.xmp{$k}.nsg13_lv_pmos[ide]) * 1e9
    if code = trimcode
      let tap_on_ua = nmos * 1e-3
    else
      let taps_open_na = taps_open_na + nmos
      if nmos > tap_open_worst_na
        let tap_open_worst_na = nmos
      end
    end
    let pmos_halves_na = pmos_halves_na + pmos
    if pmos > pmos_worst_na
      let pmos_worst_na = pmos
    end
    if code < 31
      if v(xladder.n$k) * 1e3 > ladder_max_mv
        let ladder_max_mv = v(xladder.n$k) * 1e3
      end
    end
  end

  * power-down switches and the start-up path into VGN
  let pd_vgn_na = abs(@n.xcore.xmdn.nsg13_lv_nmos[ide]) * 1e9
  let pd_vgp_na = abs(@n.xcore.xmdp.nsg13_lv_pmos[ide]) * 1e9
  let pd_vcp_na = abs(@n.xcore.xmdc.nsg13_lv_pmos[ide]) * 1e9
  let startup_na = abs(@n.xcore.xmsu.nsg13_lv_nmos[ide]) * 1e9
  let icore_ua = abs(@n.xcore.xm4.nsg13_lv_pmos[ide]) * 1e6
  let leak_ppm = (taps_open_na + pmos_halves_na + pd_vgn_na + pd_vgp_na + pd_vcp_na + startup_na) / icore_ua * 1e3
  print vgn_v icore_ua tap_on_ua taps_open_na tap_open_worst_na pmos_halves_na pmos_worst_na ladder_max_mv
  print pd_vgn_na pd_vgp_na pd_vcp_na startup_na leak_ppm
end
.endc

.end
