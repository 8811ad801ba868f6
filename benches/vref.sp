ASHREF output after enable

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

* supply, enable rising at 1 us, midscale trim (10000)
* Set trimcode from the command line (--at trimcode=0) to read the currents at another code.
.param trimcode = 16
Vsupply SUPPLY 0 {vdd}
Ven ENIN 0 PWL(0 0 1u 0 1.001u {vdd})
Xbench SUPPLY 0 ENIN TBIT0 TBIT1 TBIT2 TBIT3 TBIT4 VREF ashref_testbed cload=6.3p

* trim pins, static from the start
Vtbit0 TBIT0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
Vtbit1 TBIT1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
Vtbit2 TBIT2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
Vtbit3 TBIT3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
Vtbit4 TBIT4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}

.control
set num_threads=1
save v(vref) i(vsupply) i(v.xbench.xaround.vsink0) i(v.xbench.xaround.vsink1) i(v.xbench.xaround.vsink2) i(v.xbench.xaround.vsink3)
* Take steps of up to 400 ns rather than the 100 ns print step, which only slowed the settled
* tail. VREF, the supply and the sinks read the same to eight digits.
tran 100n 30u 0 400n

* read the settled point at 30 us
let last = length(time) - 1
let vref = v(vref)[last]
let dev_pct = (vref - vref_nom) / vref_nom * 100
let idd_ua = -i(vsupply)[last] * 1e6

* worst sink against 5 uA
let e0 = abs(i(v.xbench.xaround.vsink0)[last] - 5u) / 5u * 100
let e1 = abs(i(v.xbench.xaround.vsink1)[last] - 5u) / 5u * 100
let e2 = abs(i(v.xbench.xaround.vsink2)[last] - 5u) / 5u * 100
let e3 = abs(i(v.xbench.xaround.vsink3)[last] - 5u) / 5u * 100
compose errors values $&e0 $&e1 $&e2 $&e3
let ibias_err_pct = vecmax(errors)
let isink_ua = (i(v.xbench.xaround.vsink0)[last] + i(v.xbench.xaround.vsink1)[last] + i(v.xbench.xaround.vsink2)[last] + i(v.xbench.xaround.vsink3)[last]) / 4 * 1e6

print vref dev_pct ibias_err_pct idd_ua isink_ua
.endc
.end
