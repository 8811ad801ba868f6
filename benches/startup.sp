ASHREF start-up on a supply ramp

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

* 10 us supply ramp with enable tied high
Vsupply SUPPLY 0 PWL(0 0 10u {vdd})

* one part at midscale (10000), one at the code that trims the slow corner (01000)
* Set trimcode from the command line (--at trimcode=0) to ramp the second part at another code.
.param trimcode = 8
Xmid SUPPLY 0 SUPPLY 0 0 0 0 SUPPLY VREFMID ashref_testbed cload=6.3p
Xtrimmed SUPPLY 0 SUPPLY TBIT0 TBIT1 TBIT2 TBIT3 TBIT4 VREFTRIM ashref_testbed cload=6.3p

* trim pins of the second part, tied high or low with the supply
Vtbit0 TBIT0 0 PWL(0 0 10u {vdd*(trimcode - 2*floor(trimcode/2))})
Vtbit1 TBIT1 0 PWL(0 0 10u {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))})
Vtbit2 TBIT2 0 PWL(0 0 10u {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))})
Vtbit3 TBIT3 0 PWL(0 0 10u {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))})
Vtbit4 TBIT4 0 PWL(0 0 10u {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))})

.control
set num_threads=1
set wr_singlescale
save v(vrefmid) v(xmid.xdut.xip.xcore.rtop) v(xmid.xdut.xip.rb) v(xmid.xdut.xip.xcore.sua) v(xmid.xdut.xip.xcore.sub)
save v(vreftrim) v(xtrimmed.xdut.xip.xcore.rtop) v(xtrimmed.xdut.xip.rb) v(xtrimmed.xdut.xip.xcore.sua) v(xtrimmed.xdut.xip.xcore.sub)
* Take steps of up to 400 ns rather than the 100 ns print step, which held a quarter of the run's
* time points. On eight samples at slow, settle_us moved by 0.01 us at most.
tran 100n 60u 0 400n
wrdata startup_mid.txt v(vrefmid) v(xmid.xdut.xip.xcore.rtop)-v(xmid.xdut.xip.rb) v(xmid.xdut.xip.xcore.sua)-v(xmid.xdut.xip.xcore.sub)
wrdata startup_trimmed.txt v(vreftrim) v(xtrimmed.xdut.xip.xcore.rtop)-v(xtrimmed.xdut.xip.rb) v(xtrimmed.xdut.xip.xcore.sua)-v(xtrimmed.xdut.xip.xcore.sub)
.endc
.end
