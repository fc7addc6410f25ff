CML to CMOS converter bench

.param cmoff=0.225 sdata=1 sclock=0

* feed the supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* make unit patterns with 50 ps edges (72 bits of PRBS7 at 2 Gb/s, a 1 GHz clock)
vdata data 0 dc 0 ac 1 pwl(
+ 0p -1 1000p -1 1050p 1 4500p 1 4550p -1 7500p -1 7550p 1 8000p 1 8050p -1 10500p -1 10550p 1
+ 11500p 1 11550p -1 13500p -1 13550p 1 14000p 1 14050p -1 14500p -1 14550p 1 15000p 1
+ 15050p -1 16500p -1 16550p 1 18500p 1 18550p -1 19500p -1 19550p 1 20000p 1 20050p -1
+ 21500p -1 21550p 1 22000p 1 22050p -1 22500p -1 22550p 1 23500p 1 23550p -1 24500p -1
+ 24550p 1 26000p 1 26050p -1 26500p -1 26550p 1 27000p 1 27050p -1 27500p -1 27550p 1
+ 28000p 1 28050p -1 29000p -1 29050p 1 31500p 1 31550p -1 32000p -1 32050p 1 32500p 1
+ 32550p -1 34500p -1 34550p 1 36000p 1 36050p -1 )
vclock clock 0 dc 0 pulse(-1 1 1n 50p 50p 450p 1n)

* drive 300 mVppd at collector level through 50 ohm a side
vcm cm 0 {vcc-cmoff}
edp sdp cm data 0 {0.075*sdata}
ecp srcp sdp clock 0 {0.075*sclock}
edn sdn cm data 0 {-0.075*sdata}
ecn srcn sdn clock 0 {-0.075*sclock}
rsp srcp ap 50
rsn srcn an 50
vmp ap in_p 0
vmn an in_n 0

xdut in_p in_n out vcc vdd 0 cml2cmos

* load with an estimated deser8 flip-flop clock or D pin plus wire
xload out 0 cparasitic c=10f

.control
save all

* measure the input capacitance under differential drive
ac lin 1 1e9 1e9
let cin_ff = imag(i(vmp) / v(in_p)) / (2 * pi * 1e9) * 1e15
echo "cin_ff = $&cin_ff"

* carry results between runs in variables, because each run opens a new plot
set errors_total = 0
set delay_worst = 0
set duty_worst = 50

* run the data pattern at both ends of the collector level and between
foreach offset 0.35 0.1 0.225
  alterparam cmoff=$offset
  alterparam sdata=1
  alterparam sclock=0
  reset
  tran 2p 37n
  let half = v(vdd)[0] / 2
  let vdiff = v(in_p) - v(in_n)
  meas tran tin when vdiff=0 rise=1 > /dev/null
  meas tran tout when v(out)=$&half rise=1 > /dev/null
  let lag = tout - tin
  * sample every bit from the third on at its centre plus the delay
  let errors = $errors_total
  let k = 2
  while k < 72
    let tsent = 1e-9 + 25e-12 + (k + 0.5) * 500e-12
    let tseen = tsent + lag
    meas tran sent find v(data) at=$&tsent > /dev/null
    meas tran seen find v(out) at=$&tseen > /dev/null
    if (sent > 0) ne (seen > half)
      let errors = errors + 1
    end
    let k = k + 1
  end
  meas tran icc avg i(vvcc) from=2n to=37n > /dev/null
  meas tran idd avg i(vvdd) from=2n to=37n > /dev/null
  let ivcc_ma = -icc * 1000
  let ivdd_ma = -idd * 1000
  echo "data at vcc - $offset: $&errors errors so far"
  set errors_total = "$&errors"
  set ivcc = "$&ivcc_ma"
  set ivdd = "$&ivdd_ma"
end

* run the clock at both ends of the collector level, ending on the highest
foreach offset 0.225 0.35 0.1
  alterparam cmoff=$offset
  alterparam sdata=0
  alterparam sclock=1
  reset
  tran 2p 25n
  let half = v(vdd)[0] / 2
  let vdiff = v(in_p) - v(in_n)
  let rise_sum = 0
  let fall_sum = 0
  let high_sum = 0
  let cycle = 10
  while cycle < 20
    meas tran tin_r when vdiff=0 rise=$&cycle > /dev/null
    meas tran tin_f when vdiff=0 fall=$&cycle > /dev/null
    meas tran tout_r when v(out)=$&half rise=$&cycle > /dev/null
    meas tran tout_f when v(out)=$&half fall=$&cycle > /dev/null
    let rise_sum = rise_sum + tout_r - tin_r
    let fall_sum = fall_sum + tout_f - tin_f
    let high_sum = high_sum + tout_f - tout_r
    let cycle = cycle + 1
  end
  let delay = (rise_sum + fall_sum) / 20 * 1e12
  let duty = high_sum / 10 / 1e-9 * 100
  echo "clock at vcc - $offset: delay $&delay ps, duty $&duty %"
  if delay > $delay_worst
    set delay_worst = "$&delay"
  end
  if abs(duty - 50) > abs($duty_worst - 50)
    set duty_worst = "$&duty"
  end
end

echo "delay_ps = $delay_worst"
echo "duty_pct = $duty_worst"
echo "errors = $errors_total"
echo "ivcc_ma = $ivcc"
echo "ivdd_ma = $ivdd"

set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc

.end
