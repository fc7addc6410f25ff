clkdiv stub
vcc vcc 0 {vcc}
xdut a b c d e f g h ib vcc 0 clkdiv
.control
op
echo "ivcc_ma = 1"
.endc
.end
