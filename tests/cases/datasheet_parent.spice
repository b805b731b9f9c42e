* ------------------------------------------------------------------------------
* datasheet_parent.spice  parent that joins a drawn leaf, for the table test
* ------------------------------------------------------------------------------
.subckt amp inp inn out vdd vss
xleaf inp inn out out vdd vss
+ amp_leaf
.ends amp
