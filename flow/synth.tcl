# taisamp logic synthesis

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth
file mkdir $out

# read and elaborate
yosys read_slang rtl/sar_ctrl.sv rtl/taisamp_logic.sv --top taisamp_logic
yosys hierarchy -check -top taisamp_logic
yosys proc

# fail on any latch
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr

# map onto the kit's cells
yosys read_liberty -lib $liberty
yosys synth -flatten -top taisamp_logic
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# fail on a generic cell left over or a bad net
yosys select -assert-none t:\$*
yosys check -assert

# netlist and cell report
yosys write_verilog -noattr $out/taisamp_logic.v
yosys tee -q -o $out/cells.rpt stat -liberty $liberty

# fail on a net left undefined, which the checks above let through
set netlist [read [open $out/taisamp_logic.v]]
if {[regexp {'[bh][0-9a-fA-F_]*[xXzZ][^;]*} $netlist undefined]} {
    error "undefined value $undefined in $out/taisamp_logic.v"
}

# one-line summary from the cell report
set report [read [open $out/cells.rpt]]
regexp {\n\s*([0-9]+)\s+\S+\s+cells\n} $report -> cells
regexp {Chip area for module '\\taisamp_logic': ([0-9.]+)} $report -> area
set flops 0
foreach {line count} [regexp -all -inline {\n\s*([0-9]+)\s+\S+\s+sg13g2_s?df\w*} $report] {
    incr flops $count
}
puts [format "synth taisamp_logic: %d cells, %d flip-flops, %.1f um2, no latch, no unmapped cell" $cells $flops $area]
