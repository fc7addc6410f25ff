CTLE bench
.include ../circuits/limamp.spice
.include ../channel/channel.spice
.include ../circuits/rx_term.spice

* supplies and bias
vcc vcc 0 {vcc}
vsense vcc vcc_dut 0
ibias vcc ibias dc 50u
ibias_limamp vcc ibias_limamp dc 50u

* PRBS7 at 16 Gb/s with 20 ps edges through 50 ohm per side, 400 mVppd into a
* matched load, AC-coupled
* The pattern starts from its mean, so the coupling capacitors hold the mean
* through the operating point and carry no offset into the run.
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
esource_p source_p 0 pattern 0 0.2
esource_n source_n 0 pattern 0 -0.2
rsource_p source_p couple_p 50
rsource_n source_n couple_n 50
ccouple_p couple_p far_p 100n
ccouple_n couple_n far_n 100n

* far-end pad and ESD
xfar_p far_p 0 cparasitic c=200f
xfar_n far_n 0 cparasitic c=200f

xchannel far_p far_n pad_p pad_n channel

* pads, ESD and termination
xterm pad_p pad_n vcc 0 rx_term

* probes for the input current
vprobe_p pad_p in_p 0
vprobe_n pad_n in_n 0

xdut in_p in_n out_p out_n ibias vcc_dut 0 ctle

* real limiting amplifier, latch bank input estimate behind it
xlimamp out_p out_n limamp_p limamp_n ibias_limamp vcc 0 limamp
xload_p limamp_p 0 cparasitic c=60f
xload_n limamp_n 0 cparasitic c=60f

.control
* record the bias point
op
let ivcc = vsense#branch * 1e3
let out_drop = v(vcc) - (v(out_p) + v(out_n)) / 2
echo "ivcc_ma = $&ivcc"
echo "ibias_v = $&v(ibias)"
echo "out_cm_drop_v = $&out_drop"

* measure the equalizer from pad to output
ac dec 40 100e6 40e9
let gain = db((v(out_p) - v(out_n)) / (v(pad_p) - v(pad_n)))
meas ac dc_gain_db find gain at=100e6
meas ac gain_8g_db find gain at=8e9
let peaking = vecmax(gain) - dc_gain_db
echo "peaking_db = $&peaking"
let through = db((v(out_p) - v(out_n)) / (v(source_p) - v(source_n)))
meas ac through_dc_db find through at=100e6
meas ac through_8g_db find through at=8e9

* measure the input capacitance per side at 8 GHz
let admittance = vprobe_p#branch / v(in_p)
let capacitance = imag(admittance) / (2 * pi * frequency) * 1e15
meas ac cin_ff find capacitance at=8e9

* run the PRBS7 pattern through the channel
save all
tran 1.953125p 9.4375n

* resample on a grid of UI/32
linearize v(out_p) v(out_n) v(limamp_p) v(limamp_n)
compose pattern_bits values 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
* Fold the equalizer output on the pattern: 32 phases a UI over 12 UI of delay
let diff = v(out_p) - v(out_n)
let height = -1
let width = 0
let run = 0
let phase = 0
while phase < 384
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

* Fold the limiter output on the pattern: 32 phases a UI over 12 UI of delay
let diff = v(limamp_p) - v(limamp_n)
let height = -1
let width = 0
let run = 0
let phase = 0
while phase < 384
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
let limamp_eye_height = height * 1e3
let limamp_eye_width = width / 32
echo "limamp_eye_height_mv = $&limamp_eye_height"
echo "limamp_eye_width_ui = $&limamp_eye_width"


setplot tran1
set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
