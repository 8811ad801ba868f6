ASHREF output noise by device

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

* supply, enable high, midscale trim (10000)
Vsupply SUPPLY 0 {vdd} ac 1
Xbench SUPPLY 0 SUPPLY 0 0 0 0 SUPPLY VREF ashref_testbed cload=6.3p

* start from the live state, checked below before the noise is read
.nodeset v(xbench.xdut.xip.vgn)={vref_nom} v(xbench.xdut.xip.xcore.vgp)={vdd - 0.55}
.nodeset v(xbench.xdut.xip.xbuffer.inpf)={vref_nom}
.nodeset v(xbench.xdut.xip.xbuffer.stage1)={vdd - 0.41} v(xbench.xdut.xip.xbuffer.mirror)={vdd - 0.41}

.control
set num_threads=1
op
let vref_op = v(vref)
let vr0_op = v(xbench.xdut.xip.xcore.rtop) - v(xbench.xdut.xip.rb)
if (vref_op < 0.3) | (vr0_op < 0.25 * vr0_typ)
  echo "error: core not alive at the operating point, no noise figure"
else

  * keep every source's integrated output noise, one summary over the band
  noise v(vref) Vsupply dec 20 10 100k 1
  setplot noise2
  let vn_uvrms = onoise_total * 1e6
  print vn_uvrms
  print all > noise_sources.txt
end
.endc
.end
