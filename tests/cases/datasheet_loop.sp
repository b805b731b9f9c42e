loop bench on the drawn leaf through its parent, for the table test
.include datasheet_parent.spice

* the leaf's name in a comment must not count: amp_leaf
xdut in 0 out vdd 0 amp
vdd vdd 0 3.3
vin in 0 1.5
.end
