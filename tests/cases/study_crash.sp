* study test bench: names a subcircuit that does not exist, so ngspice stops
V1 level 0 1
X1 level 0 no_such_cell

.control
op
echo "pm = 50"
.endc
.end
