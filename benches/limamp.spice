Limiting amplifier bench
.include ../circuits/limamp.spice

* supplies and bias
vcc vcc 0 {vcc}
vsense vcc vcc_dut 0
ibias vcc ibias dc 50u

* PRBS7 at 16 Gb/s with 20 ps edges, 200 mVppd, through 50 ohm per side at
* the output level of the CTLE
vpattern pattern 0 dc 0 ac 1 pwl(
+ 0.00p 0 20.00p -1 115.00p -1 135.00p 1 177.50p 1 197.50p -1 240.00p -1 260.00p 1
+ 302.50p 1 322.50p -1 365.00p -1 385.00p 1 427.50p 1 447.50p -1 490.00p -1 510.00p 1
+ 927.50p 1 947.50p -1 1302.50p -1 1322.50p 1 1365.00p 1 1385.00p -1 1677.50p -1 1697.50p 1
+ 1802.50p 1 1822.50p -1 2052.50p -1 2072.50p 1 2115.00p 1 2135.00p -1 2177.50p -1 2197.50p 1
+ 2240.00p 1 2260.00p -1 2427.50p -1 2447.50p 1 2677.50p 1 2697.50p -1 2802.50p -1 2822.50p 1
+ 2865.00p 1 2885.00p -1 3052.50p -1 3072.50p 1 3115.00p 1 3135.00p -1 3177.50p -1 3197.50p 1
+ 3302.50p 1 3322.50p -1 3427.50p -1 3447.50p 1 3615.00p 1 3635.00p -1 3677.50p -1 3697.50p 1
+ 3740.00p 1 3760.00p -1 3802.50p -1 3822.50p 1 3865.00p 1 3885.00p -1 3990.00p -1 4010.00p 1
+ 4302.50p 1 4322.50p -1 4365.00p -1 4385.00p 1 4427.50p 1 4447.50p -1 4677.50p -1 4697.50p 1
+ 4865.00p 1 4885.00p -1 5052.50p -1 5072.50p 1 5115.00p 1 5135.00p -1 5240.00p -1 5260.00p 1
+ 5302.50p 1 5322.50p -1 5427.50p -1 5447.50p 1 5552.50p 1 5572.50p -1 5615.00p -1 5635.00p 1
+ 5740.00p 1 5760.00p -1 5802.50p -1 5822.50p 1 5865.00p 1 5885.00p -1 5927.50p -1 5947.50p 1
+ 6052.50p 1 6072.50p -1 6115.00p -1 6135.00p 1 6365.00p 1 6385.00p -1 6427.50p -1 6447.50p 1
+ 6552.50p 1 6572.50p -1 6740.00p -1 6760.00p 1 6865.00p 1 6885.00p -1 6927.50p -1 6947.50p 1
+ 6990.00p 1 7010.00p -1 7115.00p -1 7135.00p 1 7177.50p 1 7197.50p -1 7240.00p -1 7260.00p 1
+ 7427.50p 1 7447.50p -1 7490.00p -1 7510.00p 1 7677.50p 1 7697.50p -1 7802.50p -1 7822.50p 1
+ 7927.50p 1 7947.50p -1 8052.50p -1 8072.50p 1 8115.00p 1 8135.00p -1 8177.50p -1 8197.50p 1
+ 8240.00p 1 8260.00p -1 8302.50p -1 8322.50p 1 8365.00p 1 8385.00p -1 8427.50p -1 8447.50p 1
+ 8865.00p 1 8885.00p -1 9240.00p -1 9260.00p 1 9302.50p 1 9322.50p -1 9437.50p -1 )
vmid mid 0 {vcc-0.25}
esource_p source_p mid pattern 0 0.05
esource_n source_n mid pattern 0 -0.05
rsource_p source_p in_p 50
rsource_n source_n in_n 50

xdut in_p in_n out_p out_n ibias vcc_dut 0 limamp

* latch bank input estimate: four sampler pairs at 8 fF a side and 28 fF of wire
xload_p out_p 0 cparasitic c=60f
xload_n out_n 0 cparasitic c=60f

.control
* record the bias point
op
let ivcc = vsense#branch * 1e3
let out_drop = v(vcc) - (v(out_p) + v(out_n)) / 2
echo "ivcc_ma = $&ivcc"
echo "ibias_v = $&v(ibias)"
echo "out_cm_drop_v = $&out_drop"

* measure small-signal gain and bandwidth
ac dec 40 100e6 100e9
let gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
meas ac gain_db find gain at=100e6
let corner_gain = gain_db - 3
let frequency_ghz = frequency / 1e9
meas ac bw_ghz find frequency_ghz when gain=corner_gain fall=1

* measure the input capacitance per side at 8 GHz
let admittance = (v(source_p) - v(in_p)) / 50 / v(in_p)
let capacitance = imag(admittance) / (2 * pi * frequency) * 1e15
meas ac cin_ff find capacitance at=8e9

* run the PRBS7 pattern
save all
tran 1.953125p 9.4375n

* resample on a grid of UI/32
linearize v(out_p) v(out_n)
compose pattern_bits values 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
* Fold the output on the pattern: 32 phases a UI over 3 UI of delay
let diff = v(out_p) - v(out_n)
let height = -1
let width = 0
let run = 0
let phase = 0
while phase < 96
  let low_one = 10
  let high_zero = -10
  let bit = 12
  while bit < 139
    let sample = diff[bit * 32 + phase]
    if pattern_bits[bit] > 0.5
      if sample < low_one
        let low_one = sample
      end
    else
      if sample > high_zero
        let high_zero = sample
      end
    end
    let bit = bit + 1
  end
  let opening = low_one - high_zero
  if opening > height
    let height = opening
  end
  if low_one > 0 & high_zero < 0
    let run = run + 1
  else
    let run = 0
  end
  if run > width
    let width = run
  end
  let phase = phase + 1
end
let eye_height = height * 1e3
let eye_width = width / 32
echo "eye_height_mv = $&eye_height"
echo "eye_width_ui = $&eye_width"

let compared = diff[384,4447]
let swing = (vecmax(compared) - vecmin(compared)) * 1e3
echo "swing_mvppd = $&swing"

setplot tran1
set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
