ASHREF core mirror and cascode headroom

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include spice/ashref_trim.spice

.param trimcode = 16

* supply through 1 Ohm, logic on its own rail, enable high
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VLOGIC vlogic 0 {vdd}
VENABLE enable 0 {vdd}
XDRIVE enable en vlogic 0 logic_drive

* one tap select high, the decoder's output for trimcode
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

* check the core is alive before reading any margin
* Code 0 puts the whole ladder under R0, so R0 carries far less than at midscale and the
* limit on its drop is a tenth of the midscale figure. The zero-current state gives microvolts.
let vgn_op = v(vgn)
let vr0_op = v(xcore.rtop) - v(rb)
if (vgn_op < 0.3) | (vr0_op < 0.1 * vr0_typ)
  echo "error: core not alive at the operating point, VGN $&vgn_op V, R0 drop $&vr0_op V"
else

  * read V_DS - V_DSAT of the mirror and its cascodes in mV
  let m3_mv = (abs(@n.xcore.xm3.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm3.nsg13_lv_pmos[vdss])) * 1e3
  let m4_mv = (abs(@n.xcore.xm4.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm4.nsg13_lv_pmos[vdss])) * 1e3
  let m3c_mv = (abs(@n.xcore.xm3c.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm3c.nsg13_lv_pmos[vdss])) * 1e3
  let m4c_mv = (abs(@n.xcore.xm4c.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm4c.nsg13_lv_pmos[vdss])) * 1e3
  let vgn_v = v(vgn)
  let icore_ua = abs(@n.xcore.xm4.nsg13_lv_pmos[ids]) * 1e6
  print vgn_v icore_ua m3_mv m4_mv m3c_mv m4c_mv
end
.endc

.end
