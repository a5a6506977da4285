results-table case, a block on its schematic
* A definition that holds the core is not an instance of it.
.subckt wrapper a b c d vcb vcm bn bp bl bc vdd vss
xcore a b c d vcb vcm bn bp bl bc vdd vss gm_core
.ends wrapper
xtcell inp inn outp outn vcb trim bn bp bl bc vdd vss tcell
.end
