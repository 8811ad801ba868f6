ASHREF input levels of EN, from a slow sweep of the pin

.include benches/common/nominal.param
.include benches/common/fixtures.inc
.include benches/common/blocks.inc
.include spice/ashref.spice

* The supply ramps in 10 us with EN at VSS, and the part sits off until 30 us. EN then rises to
* VDD in en_ramp, stays there 50 us, falls to VSS in en_ramp and stays there 20 us. Run it at two
* ramps (--at en_ramp=0.25m,1m) to see that the levels no longer follow the ramp.
.param en_ramp = 1m
.param t_rise = 30u
.param t_fall = {t_rise + en_ramp + 50u}
.param t_stop = {t_fall + en_ramp + 20u}
.csparam t_stop = {t_stop}
* print steps of en_ramp / 2000 move EN by 0.6 mV at 1.2 V; longer steps than 125 ns stopped
* the 1 ms ramp where the part turns off
.csparam t_print = {en_ramp / 2000}
.csparam t_step = {min(en_ramp / 2000, 125n)}
.param trimcode = 16

Vsupply SUPPLY 0 PWL(0 0 10u {vdd})
Ven EN 0 PWL(0 0 {t_rise} 0 {t_rise + en_ramp} {vdd} {t_fall} {vdd} {t_fall + en_ramp} 0 {t_stop} 0)
Xbench SUPPLY 0 EN TBIT0 TBIT1 TBIT2 TBIT3 TBIT4 VREF ashref_enbed cload=6.3p

* the kit's inverter on the same pin, whose transfer gives a standard cell's own input levels
Xcell CELLOUT EN SUPPLY 0 sg13g2_inv_1

* trim pins, tied with the supply
Vtbit0 TBIT0 0 PWL(0 0 10u {vdd*(trimcode - 2*floor(trimcode/2))})
Vtbit1 TBIT1 0 PWL(0 0 10u {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))})
Vtbit2 TBIT2 0 PWL(0 0 10u {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))})
Vtbit3 TBIT3 0 PWL(0 0 10u {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))})
Vtbit4 TBIT4 0 PWL(0 0 10u {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))})

.control
set num_threads=1
set wr_singlescale
save v(en) v(vref) i(v.xbench.vip) v(cellout)
tran $&t_print $&t_stop 0 $&t_step

* write the waveform only for a run that reached its end, so a short one gives no figures
let last = length(time) - 1
let stopped = time[last]
if stopped lt t_stop * 0.999
  echo Error: the transient stopped at $&stopped s
else
  wrdata en_levels.txt v(en) v(vref) i(v.xbench.vip) v(cellout)
end
.endc
.end
