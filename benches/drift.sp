ASHREF output against temperature

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

* supply, enable high, midscale trim (10000)
Vsupply SUPPLY 0 {vdd}
Xbench SUPPLY 0 SUPPLY 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p

* start from the live state, the post-script rejects a sweep that leaves it
.nodeset v(xbench.xdut.xip.vgn)={vref_nom} v(xbench.xdut.xip.xcore.vgp)={vdd - 0.55}
.nodeset v(xbench.xdut.xip.xbuffer.inpf)={vref_nom}

.control
set num_threads=1
set wr_singlescale
save v(vref) v(xbench.xdut.xip.xcore.rtop) v(xbench.xdut.xip.rb)
dc temp 85 -20 -2.5
wrdata drift.txt v(vref) v(xbench.xdut.xip.xcore.rtop)-v(xbench.xdut.xip.rb)
.endc
.end
