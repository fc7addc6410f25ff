Bias block bench

* feed the supply and the reference
* the reference comes from vcc, so ivcc_ma includes its 100 uA
vvcc vcc 0 {vcc}
iref vcc iref dc 100u pwl(0 90u 20n 90u 22n 100u)

xdut iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc 0 bias

* load every output with one swept pin voltage, each through its own ammeter
vpin pin 0 dc 1.0 pwl(0 0.6 150n 0.6 250n 1.3 300n 1.3)
vm0 ib0 pin 0
vm1 ib1 pin 0
vm2 ib2 pin 0
vm3 ib3 pin 0
vm4 ib4 pin 0
vm5 ib5 pin 0
vm6 ib6 pin 0
vm7 ib7 pin 0
vm8 ib8 pin 0
vm9 ib9 pin 0
vm10 ib10 pin 0
vm11 ib11 pin 0

.control
* measure supply current and reference voltage at a 1.0 V pin
op
let iref_v = v(iref)
let ivcc_ma = -i(vvcc) * 1000
echo "iref_v = $&iref_v"
echo "ivcc_ma = $&ivcc_ma"

* sweep the pins over their range and keep the worst error
dc vpin 0.6 1.3 0.01
let worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let error = vecmax(abs(i(vm$k) / 50e-6 - 1)) * 100
  if error > worst
    let worst = error
  end
end
echo "ib_error_pct = $&worst"

* step the reference by 10 % and ramp the pins for the device limits
save all
tran 0.5n 300n
set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc

.end
