ASHREF output after enable

.include benches/nominal.param
.include benches/fixtures.inc
.include spice/ashref.spice

* supply, enable rising at 1 us, midscale trim (10000)
Vsupply SUPPLY 0 {vdd}
Ven ENIN 0 PWL(0 0 1u 0 1.001u {vdd})
Xbench SUPPLY 0 ENIN 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p

.control
set num_threads=1
save v(vref) i(vsupply) i(v.xbench.xaround.vsink0) i(v.xbench.xaround.vsink1) i(v.xbench.xaround.vsink2) i(v.xbench.xaround.vsink3)
tran 100n 60u

* read the settled point at 60 us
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

print vref dev_pct ibias_err_pct idd_ua
.endc
.end
