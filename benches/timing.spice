Sampling timing from the latch bank through the demultiplexers
* 1 nS from every node to ground lets the operating point converge with every clock at its crossing
.option rshunt=1e9
.include circuits/lane.spice
.param trim=0p

* supplies and bias
vcc vcc 0 {vcc}
ilb vcc iblb 50u
icd vcc ibcd 50u
idm0 vcc ibdm0 50u
idm1 vcc ibdm1 50u
idm2 vcc ibdm2 50u
idm3 vcc ibdm3 50u

* clocks like the interpolator's, 8 GHz, 500 mVppd at vcc - 0.2 V; cke 0.5 UI plus trim after ckd
vckdp ckd_sp 0 sin({vcc-0.2} 0.125 8g 0 0 0)
vckdn ckd_sn 0 sin({vcc-0.2} -0.125 8g 0 0 0)
vckep cke_sp 0 sin({vcc-0.2} 0.125 8g {31.25p+trim} 0 0)
vcken cke_sn 0 sin({vcc-0.2} -0.125 8g {31.25p+trim} 0 0)
rckdp ckd_sp ckd_p 50
rckdn ckd_sn ckd_n 50
rckep cke_sp cke_p 50
rcken cke_sn cke_n 50

* PRBS7 at 16 Gb/s, 400 mVppd at vcc - 0.1 V, 20 ps edges, centred on the data samplers
vdcm dcm 0 {vcc-0.1}
vdp d_sp dcm pwl(
+ 0.00p 0.100 406.95p 0.100 426.95p -0.100 781.95p -0.100 801.95p 0.100 844.45p 0.100
+ 864.45p -0.100 1156.95p -0.100 1176.95p 0.100 1281.95p 0.100 1301.95p -0.100 1531.95p -0.100
+ 1551.95p 0.100 1594.45p 0.100 1614.45p -0.100 1656.95p -0.100 1676.95p 0.100 1719.45p 0.100
+ 1739.45p -0.100 1906.95p -0.100 1926.95p 0.100 2156.95p 0.100 2176.95p -0.100 2281.95p -0.100
+ 2301.95p 0.100 2344.45p 0.100 2364.45p -0.100 2531.95p -0.100 2551.95p 0.100 2594.45p 0.100
+ 2614.45p -0.100 2656.95p -0.100 2676.95p 0.100 2781.95p 0.100 2801.95p -0.100 2906.95p -0.100
+ 2926.95p 0.100 3094.45p 0.100 3114.45p -0.100 3156.95p -0.100 3176.95p 0.100 3219.45p 0.100
+ 3239.45p -0.100 3281.95p -0.100 3301.95p 0.100 3344.45p 0.100 3364.45p -0.100 3469.45p -0.100
+ 3489.45p 0.100 3781.95p 0.100 3801.95p -0.100 3844.45p -0.100 3864.45p 0.100 3906.95p 0.100
+ 3926.95p -0.100)
vdn d_sn dcm pwl(
+ 0.00p -0.100 406.95p -0.100 426.95p 0.100 781.95p 0.100 801.95p -0.100 844.45p -0.100
+ 864.45p 0.100 1156.95p 0.100 1176.95p -0.100 1281.95p -0.100 1301.95p 0.100 1531.95p 0.100
+ 1551.95p -0.100 1594.45p -0.100 1614.45p 0.100 1656.95p 0.100 1676.95p -0.100 1719.45p -0.100
+ 1739.45p 0.100 1906.95p 0.100 1926.95p -0.100 2156.95p -0.100 2176.95p 0.100 2281.95p 0.100
+ 2301.95p -0.100 2344.45p -0.100 2364.45p 0.100 2531.95p 0.100 2551.95p -0.100 2594.45p -0.100
+ 2614.45p 0.100 2656.95p 0.100 2676.95p -0.100 2781.95p -0.100 2801.95p 0.100 2906.95p 0.100
+ 2926.95p -0.100 3094.45p -0.100 3114.45p 0.100 3156.95p 0.100 3176.95p -0.100 3219.45p -0.100
+ 3239.45p 0.100 3281.95p 0.100 3301.95p -0.100 3344.45p -0.100 3364.45p 0.100 3469.45p 0.100
+ 3489.45p -0.100 3781.95p -0.100 3801.95p 0.100 3844.45p 0.100 3864.45p -0.100 3906.95p -0.100
+ 3926.95p 0.100)
rdp d_sp d_p 50
rdn d_sn d_n 50

xlb d_p d_n ckd_p ckd_n cke_p cke_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n iblb vcc 0 latch_bank
xcd ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ibcd vcc 0 clkdiv

* start each divider in a set state
* A divider that starts balanced stays metastable for about 1 ns in this noiseless transient at
* the slow corners. Either state is valid, because both shift every stream alike.
.ic v(xcd.d4_p)={vcc-0.46} v(xcd.d4_n)={vcc-0.54}
.ic v(xcd.d2_p)={vcc-0.46} v(xcd.d2_n)={vcc-0.54}
.ic v(xcd.d1_p)={vcc-0.46} v(xcd.d1_n)={vcc-0.54}
* ck4 and ck2 spines past the four demultiplexers, the lane's own wire estimate
xwck4 ck4_p ck4_n ck4l_p ck4l_n 0 lane_wire c=30f r=20
xwck2 ck2_p ck2_n ck2l_p ck2l_n 0 lane_wire c=30f r=20
xdm0 q0_p q0_n ck4l_p ck4l_n ck2l_p ck2l_n o00p o00n o01p o01n o02p o02n o03p o03n ibdm0 vcc 0 demux4
xdm1 q1_p q1_n ck4l_p ck4l_n ck2l_p ck2l_n o10p o10n o11p o11n o12p o12n o13p o13n ibdm1 vcc 0 demux4
xdm2 q2_p q2_n ck4l_p ck4l_n ck2l_p ck2l_n o20p o20n o21p o21n o22p o22n o23p o23n ibdm2 vcc 0 demux4
xdm3 q3_p q3_n ck4l_p ck4l_n ck2l_p ck2l_n o30p o30n o31p o31n o32p o32n o33p o33n ibdm3 vcc 0 demux4

* converter input estimates on every demultiplexer output and on ck1
xl00p o00p 0 cparasitic c=15f
xl00n o00n 0 cparasitic c=15f
xl01p o01p 0 cparasitic c=15f
xl01n o01n 0 cparasitic c=15f
xl02p o02p 0 cparasitic c=15f
xl02n o02n 0 cparasitic c=15f
xl03p o03p 0 cparasitic c=15f
xl03n o03n 0 cparasitic c=15f
xl10p o10p 0 cparasitic c=15f
xl10n o10n 0 cparasitic c=15f
xl11p o11p 0 cparasitic c=15f
xl11n o11n 0 cparasitic c=15f
xl12p o12p 0 cparasitic c=15f
xl12n o12n 0 cparasitic c=15f
xl13p o13p 0 cparasitic c=15f
xl13n o13n 0 cparasitic c=15f
xl20p o20p 0 cparasitic c=15f
xl20n o20n 0 cparasitic c=15f
xl21p o21p 0 cparasitic c=15f
xl21n o21n 0 cparasitic c=15f
xl22p o22p 0 cparasitic c=15f
xl22n o22n 0 cparasitic c=15f
xl23p o23p 0 cparasitic c=15f
xl23n o23n 0 cparasitic c=15f
xl30p o30p 0 cparasitic c=15f
xl30n o30n 0 cparasitic c=15f
xl31p o31p 0 cparasitic c=15f
xl31n o31n 0 cparasitic c=15f
xl32p o32p 0 cparasitic c=15f
xl32n o32n 0 cparasitic c=15f
xl33p o33p 0 cparasitic c=15f
xl33n o33n 0 cparasitic c=15f
xl1p ck1_p 0 cparasitic c=15f
xl1n ck1_n 0 cparasitic c=15f

.control
save ck4l_p ck4l_n xdm0.inb_p xdm0.inb_n xdm1.inb_p xdm1.inb_n xdm2.inb_p xdm2.inb_n xdm3.inb_p xdm3.inb_n
save ck1_p ck1_n o00p o00n o01p o01n o02p o02n o03p o03n o10p o10n o11p o11n o12p o12n o13p o13n o20p o20n o21p o21n o22p o22n o23p o23n o30p o30n o31p o31n o32p o32n o33p o33n
tran 0.5p 4000p
let c4 = v(ck4l_p) - v(ck4l_n)
let s0 = v(xdm0.inb_p) - v(xdm0.inb_n)
let s1 = v(xdm1.inb_p) - v(xdm1.inb_n)
let s2 = v(xdm2.inb_p) - v(xdm2.inb_n)
let s3 = v(xdm3.inb_p) - v(xdm3.inb_n)
let k1 = v(ck1_p) - v(ck1_n)
let w00 = v(o00p) - v(o00n)
let w01 = v(o01p) - v(o01n)
let w02 = v(o02p) - v(o02n)
let w03 = v(o03p) - v(o03n)
let w10 = v(o10p) - v(o10n)
let w11 = v(o11p) - v(o11n)
let w12 = v(o12p) - v(o12n)
let w13 = v(o13p) - v(o13n)
let w20 = v(o20p) - v(o20n)
let w21 = v(o21p) - v(o21n)
let w22 = v(o22p) - v(o22n)
let w23 = v(o23p) - v(o23n)
let w30 = v(o30p) - v(o30n)
let w31 = v(o31p) - v(o31n)
let w32 = v(o32p) - v(o32n)
let w33 = v(o33p) - v(o33n)
linearize c4 s0 s1 s2 s3 k1 w00 w01 w02 w03 w10 w11 w12 w13 w20 w21 w22 w23 w30 w31 w32 w33
* the sixteen outputs for the pulse check (kerla.pulses)
settype voltage w00 w01 w02 w03 w10 w11 w12 w13 w20 w21 w22 w23 w30 w31 w32 w33
set filetype=ascii
write streams.raw w00 w01 w02 w03 w10 w11 w12 w13 w20 w21 w22 w23 w30 w31 w32 w33
let n = length(time)
let tm = time[1,n-1]
let tend = time[n-1]

* Slack is the time from a stream's last zero crossing at the first demultiplexer latch input
* (inb) to the ck4 zero crossing that samples it, less the latch setup time, and from that ck4
* crossing to the next data crossing, less the hold time. Setup and hold come from a data step
* swept in 6 ps steps against ck4 at tt, ss_hot and ff_cold: the decision point lies at most
* 8.5 ps before and at most 1.5 ps after the clock crossing, taken as 9 ps and 2 ps.
let latch_setup = 9p
let latch_hold = 2p

* find every ck4 crossing after the dividers and demultiplexers have settled
let xc = (c4[0,n-2] * c4[1,n-1]) lt 0
let first = tend - vecmax(xc * (tend - tm) * (tm gt 1.5n))
let edges = floor((tend - first - 130p) / 125p)

* stream d0
let xd = (s0[0,n-2] * s0[1,n-1]) lt 0
let setup = 1
let hold = 1
let k = 0
while k < edges
  let tc = vecmax(xc * tm * (tm gt (first + k * 125p - 40p)) * (tm lt (first + k * 125p + 40p)))
  let before = vecmax(xd * tm * (tm gt (tc - 125p)) * (tm le tc))
  let after = vecmax(xd * (tc + 125p - tm) * (tm gt tc) * (tm lt (tc + 125p)))
  if before gt 0
    let setup = (setup + tc - before - abs(setup - tc + before)) / 2
  end
  if after gt 0
    let hold = (hold + 125p - after - abs(hold - 125p + after)) / 2
  end
  let k = k + 1
end
let setup_d0_ps = (setup - latch_setup) * 1e12
let hold_d0_ps = (hold - latch_hold) * 1e12

* stream e0
let xd = (s1[0,n-2] * s1[1,n-1]) lt 0
let setup = 1
let hold = 1
let k = 0
while k < edges
  let tc = vecmax(xc * tm * (tm gt (first + k * 125p - 40p)) * (tm lt (first + k * 125p + 40p)))
  let before = vecmax(xd * tm * (tm gt (tc - 125p)) * (tm le tc))
  let after = vecmax(xd * (tc + 125p - tm) * (tm gt tc) * (tm lt (tc + 125p)))
  if before gt 0
    let setup = (setup + tc - before - abs(setup - tc + before)) / 2
  end
  if after gt 0
    let hold = (hold + 125p - after - abs(hold - 125p + after)) / 2
  end
  let k = k + 1
end
let setup_e0_ps = (setup - latch_setup) * 1e12
let hold_e0_ps = (hold - latch_hold) * 1e12

* stream d1
let xd = (s2[0,n-2] * s2[1,n-1]) lt 0
let setup = 1
let hold = 1
let k = 0
while k < edges
  let tc = vecmax(xc * tm * (tm gt (first + k * 125p - 40p)) * (tm lt (first + k * 125p + 40p)))
  let before = vecmax(xd * tm * (tm gt (tc - 125p)) * (tm le tc))
  let after = vecmax(xd * (tc + 125p - tm) * (tm gt tc) * (tm lt (tc + 125p)))
  if before gt 0
    let setup = (setup + tc - before - abs(setup - tc + before)) / 2
  end
  if after gt 0
    let hold = (hold + 125p - after - abs(hold - 125p + after)) / 2
  end
  let k = k + 1
end
let setup_d1_ps = (setup - latch_setup) * 1e12
let hold_d1_ps = (hold - latch_hold) * 1e12

* stream e1
let xd = (s3[0,n-2] * s3[1,n-1]) lt 0
let setup = 1
let hold = 1
let k = 0
while k < edges
  let tc = vecmax(xc * tm * (tm gt (first + k * 125p - 40p)) * (tm lt (first + k * 125p + 40p)))
  let before = vecmax(xd * tm * (tm gt (tc - 125p)) * (tm le tc))
  let after = vecmax(xd * (tc + 125p - tm) * (tm gt tc) * (tm lt (tc + 125p)))
  if before gt 0
    let setup = (setup + tc - before - abs(setup - tc + before)) / 2
  end
  if after gt 0
    let hold = (hold + 125p - after - abs(hold - 125p + after)) / 2
  end
  let k = k + 1
end
let setup_e1_ps = (setup - latch_setup) * 1e12
let hold_e1_ps = (hold - latch_hold) * 1e12

let setup_slack_min_ps = setup_d0_ps
let setup_slack_min_ps = (setup_slack_min_ps + setup_e0_ps - abs(setup_slack_min_ps - setup_e0_ps)) / 2
let setup_slack_min_ps = (setup_slack_min_ps + setup_d1_ps - abs(setup_slack_min_ps - setup_d1_ps)) / 2
let setup_slack_min_ps = (setup_slack_min_ps + setup_e1_ps - abs(setup_slack_min_ps - setup_e1_ps)) / 2
let hold_slack_min_ps = hold_d0_ps
let hold_slack_min_ps = (hold_slack_min_ps + hold_e0_ps - abs(hold_slack_min_ps - hold_e0_ps)) / 2
let hold_slack_min_ps = (hold_slack_min_ps + hold_d1_ps - abs(hold_slack_min_ps - hold_d1_ps)) / 2
let hold_slack_min_ps = (hold_slack_min_ps + hold_e1_ps - abs(hold_slack_min_ps - hold_e1_ps)) / 2
echo "setup_d0_ps = $&setup_d0_ps"
echo "hold_d0_ps = $&hold_d0_ps"
echo "setup_e0_ps = $&setup_e0_ps"
echo "hold_e0_ps = $&hold_e0_ps"
echo "setup_d1_ps = $&setup_d1_ps"
echo "hold_d1_ps = $&hold_d1_ps"
echo "setup_e1_ps = $&setup_e1_ps"
echo "hold_e1_ps = $&hold_e1_ps"
echo "setup_slack_min_ps = $&setup_slack_min_ps"
echo "hold_slack_min_ps = $&hold_slack_min_ps"

* Time each ck1 crossing against the nearest transitions of the sixteen demultiplexer outputs.
* deser8 samples on both edges of ck1g, so both crossings are taken and the closer side counts.
let xo = (w00[0,n-2] * w00[1,n-1]) lt 0
let xo = xo + ((w01[0,n-2] * w01[1,n-1]) lt 0)
let xo = xo + ((w02[0,n-2] * w02[1,n-1]) lt 0)
let xo = xo + ((w03[0,n-2] * w03[1,n-1]) lt 0)
let xo = xo + ((w10[0,n-2] * w10[1,n-1]) lt 0)
let xo = xo + ((w11[0,n-2] * w11[1,n-1]) lt 0)
let xo = xo + ((w12[0,n-2] * w12[1,n-1]) lt 0)
let xo = xo + ((w13[0,n-2] * w13[1,n-1]) lt 0)
let xo = xo + ((w20[0,n-2] * w20[1,n-1]) lt 0)
let xo = xo + ((w21[0,n-2] * w21[1,n-1]) lt 0)
let xo = xo + ((w22[0,n-2] * w22[1,n-1]) lt 0)
let xo = xo + ((w23[0,n-2] * w23[1,n-1]) lt 0)
let xo = xo + ((w30[0,n-2] * w30[1,n-1]) lt 0)
let xo = xo + ((w31[0,n-2] * w31[1,n-1]) lt 0)
let xo = xo + ((w32[0,n-2] * w32[1,n-1]) lt 0)
let xo = xo + ((w33[0,n-2] * w33[1,n-1]) lt 0)
let xo = xo gt 0
let x1 = (k1[0,n-2] * k1[1,n-1]) lt 0
let first1 = tend - vecmax(x1 * (tend - tm) * (tm gt 1.5n))
let edges1 = floor((tend - first1) / 500p) + 1
let lead = 1
let lag = 1
let k = 0
while k < edges1
  let tc = vecmax(x1 * tm * (tm gt (first1 + k * 500p - 100p)) * (tm lt (first1 + k * 500p + 100p)))
  if tc gt 0
    let before = vecmax(xo * tm * (tm gt (tc - 500p)) * (tm le tc))
    let after = vecmax(xo * (tc + 500p - tm) * (tm gt tc) * (tm lt (tc + 500p)))
    if before gt 0
      let lead = (lead + tc - before - abs(lead - tc + before)) / 2
    end
    if after gt 0
      let lag = (lag + 500p - after - abs(lag - 500p + after)) / 2
    end
  end
  let k = k + 1
end
let data_to_ck1_ps = lead * 1e12
let ck1_to_data_ps = lag * 1e12
echo "data_to_ck1_ps = $&data_to_ck1_ps"
echo "ck1_to_data_ps = $&ck1_to_data_ps"
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
