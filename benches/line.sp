ASHREF line regulation

.include benches/nominal.param
.include benches/fixtures.inc
.include spice/ashref.spice

* supply swept, enable high, midscale trim (10000)
Vsupply SUPPLY 0 {vdd}
Xbench SUPPLY 0 SUPPLY 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p

* start from the live state at the top of the range, the post-script rejects a sweep that leaves it
.nodeset v(xbench.xdut.xip.vgn)={vref_nom} v(xbench.xdut.xip.vgp)={vdd - 0.55}

.control
set num_threads=1
set wr_singlescale
save v(vref) v(xbench.xdut.xip.xcore.rtop) v(xbench.xdut.xip.rb)
dc Vsupply 1.32 1.08 -0.01
wrdata line.txt v(vref) v(xbench.xdut.xip.xcore.rtop)-v(xbench.xdut.xip.rb)
.endc
.end
