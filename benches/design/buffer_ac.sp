ASHREF buffer loop gain in unity gain

.include benches/common/fixtures.inc

* loads and bias levels
.param ibias_nom = 2.52u
.param ibias_low = 0.63u
.param ibias_high = 6.55u
.param vinp = 0.64

* shared supply and input
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VINP INP 0 {vinp}

* One buffer per case. Each loop is broken at INN by a series source with no DC drop.
* nominal bias
Vsupply_n2 VDD_N2 VDD 0
Ibias_n2 VDD IBUF_N2 {ibias_nom}
Xbuffer_n2 VDD_N2 0 EN INP INN_N2 OUT_N2 IBUF_N2 ashref_buffer
Vloop_n2 INN_N2 OUT_N2 dc 0 ac 1
Xload_n2 OUT_N2 0 ramp_input cload=2p

Vsupply_n6 VDD_N6 VDD 0
Ibias_n6 VDD IBUF_N6 {ibias_nom}
Xbuffer_n6 VDD_N6 0 EN INP INN_N6 OUT_N6 IBUF_N6 ashref_buffer
Vloop_n6 INN_N6 OUT_N6 dc 0 ac 1
Xload_n6 OUT_N6 0 ramp_input cload=6.3p

Vsupply_n20 VDD_N20 VDD 0
Ibias_n20 VDD IBUF_N20 {ibias_nom}
Xbuffer_n20 VDD_N20 0 EN INP INN_N20 OUT_N20 IBUF_N20 ashref_buffer
Vloop_n20 INN_N20 OUT_N20 dc 0 ac 1
Xload_n20 OUT_N20 0 ramp_input cload=20p

* low bias
Ibias_l2 VDD IBUF_L2 {ibias_low}
Xbuffer_l2 VDD 0 EN INP INN_L2 OUT_L2 IBUF_L2 ashref_buffer
Vloop_l2 INN_L2 OUT_L2 dc 0 ac 1
Xload_l2 OUT_L2 0 ramp_input cload=2p

Ibias_l6 VDD IBUF_L6 {ibias_low}
Xbuffer_l6 VDD 0 EN INP INN_L6 OUT_L6 IBUF_L6 ashref_buffer
Vloop_l6 INN_L6 OUT_L6 dc 0 ac 1
Xload_l6 OUT_L6 0 ramp_input cload=6.3p

Ibias_l20 VDD IBUF_L20 {ibias_low}
Xbuffer_l20 VDD 0 EN INP INN_L20 OUT_L20 IBUF_L20 ashref_buffer
Vloop_l20 INN_L20 OUT_L20 dc 0 ac 1
Xload_l20 OUT_L20 0 ramp_input cload=20p

* high bias
Ibias_h2 VDD IBUF_H2 {ibias_high}
Xbuffer_h2 VDD 0 EN INP INN_H2 OUT_H2 IBUF_H2 ashref_buffer
Vloop_h2 INN_H2 OUT_H2 dc 0 ac 1
Xload_h2 OUT_H2 0 ramp_input cload=2p

Ibias_h6 VDD IBUF_H6 {ibias_high}
Xbuffer_h6 VDD 0 EN INP INN_H6 OUT_H6 IBUF_H6 ashref_buffer
Vloop_h6 INN_H6 OUT_H6 dc 0 ac 1
Xload_h6 OUT_H6 0 ramp_input cload=6.3p

Ibias_h20 VDD IBUF_H20 {ibias_high}
Xbuffer_h20 VDD 0 EN INP INN_H20 OUT_H20 IBUF_H20 ashref_buffer
Vloop_h20 INN_H20 OUT_H20 dc 0 ac 1
Xload_h20 OUT_H20 0 ramp_input cload=20p

.csparam vinp = {vinp}

.control
set num_threads=1
op

* check the operating point at nominal bias
let vout = v(OUT_N6)
let offset_mv = 1000 * (v(OUT_N6) - vinp)
let idd_ua = -1e6 * i(Vsupply_n6)
echo "vout = $&vout"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
foreach case n2 n6 n20 l2 l6 l20 h2 h6 h20
  let offset_case = 1000 * (v(OUT_$case) - vinp)
  echo "offset_mv_$case = $&offset_case"
end

* print headroom of the pair and tail at nominal and high bias
let vds_pair = v(Xbuffer_n6.STAGE1) - v(Xbuffer_n6.TAIL)
let vds_tail = v(Xbuffer_n6.TAIL)
let vds_pair_high = v(Xbuffer_h6.STAGE1) - v(Xbuffer_h6.TAIL)
let vds_tail_high = v(Xbuffer_h6.TAIL)
echo "vds_pair = $&vds_pair"
echo "vds_tail = $&vds_tail"
echo "vds_pair_high = $&vds_pair_high"
echo "vds_tail_high = $&vds_tail_high"

ac dec 50 100 1e9

* write each loop gain, then find its unity crossing and margin
* A failed meas keeps its old value, so each crossing is cleared first and checked.
let pm_worst = 360
let failures = 0
foreach case n2 n6 n20 l2 l6 l20 h2 h6 h20
  let gain = -v(OUT_$case) / v(INN_$case)
  wrdata loop_gain_{$case}.txt gain
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  let unity = 0
  meas ac unity when gain_db=0 fall=1
  if unity > 0
    meas ac phase_unity find phase_deg at=unity
    let margin = 180 + phase_unity
    let gain_dc = gain_db[0]
    echo "pm_deg_$case = $&margin"
    echo "gbw_hz_$case = $&unity"
    echo "a0_db_$case = $&gain_dc"
    if margin < pm_worst
      let pm_worst = margin
    end
  else
    echo "error: loop $case never crosses unity"
    let failures = failures + 1
  end
end

* report the worst margin and the nominal crossing
let gain = -v(OUT_N6) / v(INN_N6)
let gain_db = db(gain)
let gbw_nominal = 0
meas ac gbw_nominal when gain_db=0 fall=1
if failures = 0 and gbw_nominal > 0
  echo "pm_deg = $&pm_worst"
  echo "gbw_hz = $&gbw_nominal"
end
.endc

.end
