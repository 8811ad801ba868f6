ASHREF start-up on a supply ramp

.include benches/nominal.param
.include benches/fixtures.inc
.include spice/ashref.spice

* 10 us supply ramp with enable tied high
Vsupply SUPPLY 0 PWL(0 0 10u {vdd})

* one part at midscale (10000), one at the code that trims the slow corner (01010)
Xmid SUPPLY 0 SUPPLY 0 0 0 0 SUPPLY VREFMID ashref_testbed cload=6.3p
Xtrimmed SUPPLY 0 SUPPLY 0 SUPPLY 0 SUPPLY 0 VREFTRIM ashref_testbed cload=6.3p

.control
set num_threads=1
set wr_singlescale
save v(vrefmid) v(xmid.xdut.xip.xcore.rtop) v(xmid.xdut.xip.rb) v(xmid.xdut.xip.xcore.sua) v(xmid.xdut.xip.xcore.sub)
save v(vreftrim) v(xtrimmed.xdut.xip.xcore.rtop) v(xtrimmed.xdut.xip.rb) v(xtrimmed.xdut.xip.xcore.sua) v(xtrimmed.xdut.xip.xcore.sub)
tran 100n 60u
wrdata startup_mid.txt v(vrefmid) v(xmid.xdut.xip.xcore.rtop)-v(xmid.xdut.xip.rb) v(xmid.xdut.xip.xcore.sua)-v(xmid.xdut.xip.xcore.sub)
wrdata startup_trimmed.txt v(vreftrim) v(xtrimmed.xdut.xip.xcore.rtop)-v(xtrimmed.xdut.xip.rb) v(xtrimmed.xdut.xip.xcore.sua)-v(xtrimmed.xdut.xip.xcore.sub)
.endc
.end
