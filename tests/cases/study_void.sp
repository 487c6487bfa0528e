* study test bench: an error in the control block, exit code 0 and a good pm
V1 level 0 1
R1 level 0 1k

.control
op
let other = nosuch
echo "pm = 50"
.endc
.end
