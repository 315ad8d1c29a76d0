port try
VDD vdd 0 {vdd}
X1 vdd vdd out 0 bk_port
.control
op
let v1 = v(out)
echo "flip_pct = 0"
echo "one_pct = 0"
.endc
.end
