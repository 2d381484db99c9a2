npn probe
V1 vdd 0 {vdd}
Xd vdd 0 0 0 0 0 0 0 0 0 0 0 gs_igen
.control
op
echo "x = 1"
.endc
.end
