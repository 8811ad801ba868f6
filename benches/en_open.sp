ASHREF with EN left open from power-up

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

.csparam vdd_half = {vdd / 2}
* The IP's current is within 2% of its value at 15 us from 13 us on, at every corner.
.csparam tstop = 15u

* 10 us supply ramp, EN connected to nothing outside the IP
Vsupply SUPPLY 0 PWL(0 0 10u {vdd})
Xbench SUPPLY 0 TBIT0 TBIT1 TBIT2 TBIT3 TBIT4 VREF ashref_openbed cload=6.3p

* midscale trim (10000), tied with the supply
Vtbit0 TBIT0 0 0
Vtbit1 TBIT1 0 0
Vtbit2 TBIT2 0 0
Vtbit3 TBIT3 0 0
Vtbit4 TBIT4 0 PWL(0 0 10u {vdd})

.control
set num_threads=1
save v(vref) i(v.xbench.xbed.vip) v(xbench.en)
let bit = 0
while bit < 32
  save v(xbench.xbed.xdut.xip.sel$&bit)
  let bit = bit + 1
end
tran 100n $&tstop

* fail on a run that stopped short
let last = length(time) - 1
let stopped = time[last]
if stopped lt tstop * 0.999
  echo Error: the transient stopped at $&stopped s
  unlet last
end

* read the settled state at the end
* A vector that does not exist is an error and leaves its figure undefined, so the print fails.
let idd_ua = i(v.xbench.xbed.vip)[last] * 1e6
let vref_mv = abs(v(vref)[last]) * 1e3

* peaks on the way up
let en_peak_mv = vecmax(v(xbench.en)) * 1e3
let idd_peak_ua = vecmax(i(v.xbench.xbed.vip)) * 1e6

* count decoder outputs above half the supply
* Each step unsets what it reads, so a missing output undefines the count instead of skipping.
let sel_high = 0
let bit = 0
while bit < 32
  unlet level
  let level = v(xbench.xbed.xdut.xip.sel$&bit)[last]
  let count = sel_high + (level gt vdd_half)
  unlet sel_high
  let sel_high = count
  unlet count
  let bit = bit + 1
end

print idd_ua vref_mv sel_high en_peak_mv idd_peak_ua
.endc
.end
