# Equivalence of one mapped netlist with its RTL
# The caller sets rtl, top, liberty, netlist, module and proof (equiv or sat).

# Elaborate the RTL as gold
yosys read_verilog $rtl
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys opt_clean
yosys rename $top gold
yosys design -stash gold

# Read the netlist as gate. The Liberty is read without -lib, so that every cell
# gets a model from its function. Both sides are flattened, because equiv_make
# takes the outputs of cell instances as free nets and then passes a wrong netlist.
yosys read_liberty $liberty
yosys read_verilog $netlist
yosys hierarchy -check -top $module
yosys flatten
yosys rename $module gate
yosys design -stash gate

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate

if { $proof == "equiv" } {
  # Prove by matched nets
  yosys equiv_make gold gate equiv
  yosys hierarchy -top equiv
  yosys equiv_simple
  yosys equiv_induct
  yosys equiv_status -assert
} else {
  # Prove by SAT on a miter. Without -make_assert the miter holds nothing to
  # prove, and sat passes on any netlist.
  yosys miter -equiv -flatten -make_assert gold gate miter
  yosys hierarchy -top miter
  yosys sat -verify -prove-asserts -show-ports miter
}
puts "@ proof done"
