* study test bench: reads back its level and the corner's rail
V1 level 0 {level}
R1 level 0 1k
V2 supply 0 {vdd}
R2 supply 0 1k

.control
op
let pm = v(level)
let supply = v(supply)
echo "pm = $&pm"
echo "supply = $&supply"
.endc
.end
