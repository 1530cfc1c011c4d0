# Mapping of one design onto one Liberty
# The caller sets rtl, top, liberty, module, netlist and stat.

yosys read_verilog $rtl
yosys synth -flatten -top $top

# Map with ABC's classic mapper. The default script of abc -liberty ends in &nf,
# which stops with "ABC failed with status B" on a library without a buffer cell,
# and no phase 1 library has one.
yosys abc -liberty $liberty -script {+strash;dch,-f;map;topo}
yosys opt_clean

# Name the module after the design, flavour and corner, so that several
# mappings never share a module name in one OpenSTA session
yosys rename $top $module

# Write the statistics and the netlist
yosys tee -q -o $stat stat -json -liberty $liberty
yosys stat -liberty $liberty
yosys write_verilog -noattr $netlist
puts "@ mapped"
