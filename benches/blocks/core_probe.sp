* core probe: header only
vdd VDD 0 {vdd}
r1 VDD 0 1k
.control
op
print v(VDD)
echo "x = 1"
.endc
.end
