* study test bench: prints a figure that is not finite
V1 level 0 1
R1 level 0 1k

.control
op
echo "pm = nan"
.endc
.end
