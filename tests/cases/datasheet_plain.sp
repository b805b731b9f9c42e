bench on schematic blocks alone, for the table test
.include datasheet_parent.spice

* amp_leaf is defined in the included file and instantiated by no line here
rload out 0 1k
vdd vdd 0 3.3
.end
