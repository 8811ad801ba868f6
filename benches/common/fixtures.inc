* ASHREF bench fixtures

* ramp generator input, MIM in four equal plates beside 200 kOhm of rppd
.subckt ramp_input VREF VSS cload=6.3p
.param side = {sqrt(cload / 4 / 1.5e-3)}
XC1 VREF VSS cap_cmim w={side} l={side}
XC2 VREF VSS cap_cmim w={side} l={side}
XC3 VREF VSS cap_cmim w={side} l={side}
XC4 VREF VSS cap_cmim w={side} l={side}
XR1 VREF VSS VSS rppd w=0.5u l=384u
.ends ramp_input

* column bias mirror on one sink, diode PMOS to VDD and 5 pF of line
.subckt sink_load VDD IB VSS
XM1 IB IB VDD VDD sg13_lv_pmos w=4u l=1u
XC1 IB VSS cap_cmim w=57.7u l=57.7u
.ends sink_load

* logic driver, a kit buffer fed from a 1 ns edge through its own supply
.subckt logic_drive IN OUT VDDL VSS
X1 OUT IN VDDL VSS sg13g2_buf_1
.ends logic_drive

* logic drivers and loads around the IP
.subckt ashref_periphery VDD VSS ENIN TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ VREF IB0 IB1 IB2 IB3 cload=6.3p
Xdrive_en ENIN EN VDD VSS logic_drive
Xdrive_t0 TRIM0IN TRIM0 VDD VSS logic_drive
Xdrive_t1 TRIM1IN TRIM1 VDD VSS logic_drive
Xdrive_t2 TRIM2IN TRIM2 VDD VSS logic_drive
Xdrive_t3 TRIM3IN TRIM3 VDD VSS logic_drive
Xdrive_t4 TRIM4IN TRIM4 VDD VSS logic_drive

Xramp VREF VSS ramp_input cload={cload}

* sink currents are read from these sources
Vsink0 LOAD0 IB0 0
Vsink1 LOAD1 IB1 0
Vsink2 LOAD2 IB2 0
Vsink3 LOAD3 IB3 0
Xsink0 VDD LOAD0 VSS sink_load
Xsink1 VDD LOAD1 VSS sink_load
Xsink2 VDD LOAD2 VSS sink_load
Xsink3 VDD LOAD3 VSS sink_load
.ends ashref_periphery

* top cell with its supply resistor, drivers and loads
.subckt ashref_testbed SUPPLY VSS ENIN TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN VREF cload=6.3p
Rsupply SUPPLY VDD 1
Xdut VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IB0 IB1 IB2 IB3 ashref
Xaround VDD VSS ENIN TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ VREF IB0 IB1 IB2 IB3 ashref_periphery cload={cload}
.ends ashref_testbed

* the same with the buffer's inverting input brought out
.subckt ashref_loopbed SUPPLY VSS ENIN TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN VREF INN cload=6.3p
Rsupply SUPPLY VDD 1
Xdut VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF INN IB0 IB1 IB2 IB3 ashref_open
Xaround VDD VSS ENIN TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ VREF IB0 IB1 IB2 IB3 ashref_periphery cload={cload}
.ends ashref_loopbed

* the same with EN driven straight from the bench, for slow sweeps of its level
* The EN driver stays, its input at VSS and its output on a spare net, so the loads match the
* other testbeds. The IP's own supply current is read from Vip.
.subckt ashref_enbed SUPPLY VSS EN TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN VREF cload=6.3p
Rsupply SUPPLY VDD 1
Vip VDD VDDIP 0
Xdut VDDIP VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IB0 IB1 IB2 IB3 ashref
Xaround VDD VSS VSS TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN ENSPARE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ VREF IB0 IB1 IB2 IB3 ashref_periphery cload={cload}
.ends ashref_enbed

* the same with EN left open at the IP, on a net that nothing outside the IP drives
.subckt ashref_openbed SUPPLY VSS TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN VREF cload=6.3p
Xbed SUPPLY VSS EN TRIM0IN TRIM1IN TRIM2IN TRIM3IN TRIM4IN VREF ashref_enbed cload={cload}
.ends ashref_openbed
