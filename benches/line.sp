ASHREF line regulation

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

* supply swept, enable high, midscale trim (10000)
Vsupply SUPPLY 0 {vdd}
Xbench SUPPLY 0 SUPPLY 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p

* start from the live state at the top of the range (PMOS gates 0.55 V below the 1.32 V where
* the sweep starts), the post-script rejects a sweep that leaves it. A nodeset on VGN as well
* kept the operating point from converging at fs, 1.08 V, -20 C. Without the buffer's nodes the
* split pair's operating point failed at ss with rppd at bcs, -20 C, where the sweep starts at 1.32 V.
* With the mirror's copies in the drawn core it failed at slow until IREF and IBUF, the drains of
* the copies between blocks, started near their diodes' gates. With the start-up sense as a unit
* of M1 it failed at typical until startgate started at VSS, where it settles.
.nodeset v(xbench.xdut.xip.xcore.vgp)=0.77 v(xbench.xdut.xip.xcore.startgate)=0
.nodeset v(xbench.xdut.xip.iref)=0.58 v(xbench.xdut.xip.ibuf)=0.48
.nodeset v(xbench.xdut.xip.xbuffer.stage1)=0.85 v(xbench.xdut.xip.xbuffer.mirror)=0.85
.nodeset v(xbench.xdut.xip.xbuffer.tail)=0.35 v(xbench.xdut.xip.xbuffer.splitp)=0.36 v(xbench.xdut.xip.xbuffer.splitn)=0.36

.control
set num_threads=1
set wr_singlescale
save v(vref) v(xbench.xdut.xip.xcore.rtop) v(xbench.xdut.xip.rb)
dc Vsupply 1.32 1.08 -0.01
wrdata line.txt v(vref) v(xbench.xdut.xip.xcore.rtop)-v(xbench.xdut.xip.rb)
.endc
.end
