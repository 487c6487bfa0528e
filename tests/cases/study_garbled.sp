* study test bench: prints a figure that is not a number
V1 level 0 1
R1 level 0 1k

.control
op
echo "pm = abc"
.endc
.end
