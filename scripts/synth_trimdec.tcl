# ASHREF trim decoder synthesis

set root [pwd]
set out $root/build/trimdec
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $out

# map to the kit's standard cells
yosys read_slang $root/rtl/ashref_trimdec.sv --top ashref_trimdec
yosys synth -top ashref_trimdec -flatten
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys tee -o $out/ashref_trimdec.stat stat -liberty $liberty

# take the cells' pin order from the kit's SPICE, power pins included
yosys read_verilog -lib $out/kit_cells.v

# name the port bits as the SPICE ports
yosys splitnets -ports
yosys cd ashref_trimdec
foreach bus {TRIM SEL} width {5 32} {
    for {set i 0} {$i < $width} {incr i} {
        yosys rename "${bus}\[$i\]" "${bus}$i"
    }
}

# tie every cell to the supplies
yosys add -inout VDD 1
yosys add -inout VSS 1
yosys tee -q -o $out/cells.txt select -list t:sg13g2_*
set handle [open $out/cells.txt]
set names [split [string trim [read $handle]] "\n"]
close $handle
foreach name $names {
    set cell [string range $name [string length "ashref_trimdec/"] end]
    yosys connect -port $cell VDD VDD
    yosys connect -port $cell VSS VSS
}
yosys cd

# write both netlists under the same net names
# The top attribute is dropped because write_spice leaves the top module unwrapped.
yosys rename -enumerate
yosys setattr -mod -unset top ashref_trimdec
yosys write_verilog -noattr $out/ashref_trimdec.v
yosys write_spice -pos VDD -neg VSS $out/ashref_trimdec.raw.spice
