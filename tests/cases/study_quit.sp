* study test bench: prints a good pm, then exits with code 3
V1 level 0 1
R1 level 0 1k

.control
op
echo "pm = 50"
quit 3
.endc
.end
