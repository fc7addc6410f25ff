Latch bank: PRBS7 capture on all four outputs
* 1 nS from every node to ground lets the operating point converge with every clock at its crossing
.option rshunt=1e9
.include circuits/demux4.spice

* supplies and bias
vcc vcc 0 {vcc}
vmeter vcc vcc_dut 0
ibias vcc ibias 50u

* clocks at 8 GHz, 500 mVppd at vcc - 0.2 V, cke 0.5 UI after ckd
vckdp ckd_sp 0 sin({vcc-0.2} 0.125 8g 0 0 0)
vckdn ckd_sn 0 sin({vcc-0.2} -0.125 8g 0 0 0)
vckep cke_sp 0 sin({vcc-0.2} 0.125 8g 31.25p 0 0)
vcken cke_sn 0 sin({vcc-0.2} -0.125 8g 31.25p 0 0)
rckdp ckd_sp ckd_p 50
rckdn ckd_sn ckd_n 50
rckep cke_sp cke_p 50
rcken cke_sn cke_n 50

* data at 16 Gb/s, 400 mVppd at vcc - 0.1 V, 20 ps edges
* Bit boundaries sit a quarter UI after each data sampler, so the edge samplers also take
* settled bits and all four outputs can be checked against the pattern. The 8.5 ps delay
* centres the boundaries between the data and edge samplers' gate-clock crossings on the
* extracted bank at tt; without it the data samplers' gates crossed 6 to 8 ps before the
* next boundary at every corner, and D1 failed at ss_hot.
vdcm dcm 0 {vcc-0.1}
vdp d_sp dcm pwl(
+ 0.00p 0.100 390.63p 0.100 410.63p -0.100 765.62p -0.100 785.62p 0.100 828.13p 0.100
+ 848.12p -0.100 1140.62p -0.100 1160.62p 0.100 1265.63p 0.100 1285.62p -0.100 1515.63p -0.100
+ 1535.62p 0.100 1578.12p 0.100 1598.12p -0.100 1640.62p -0.100 1660.62p 0.100 1703.13p 0.100
+ 1723.12p -0.100 1890.63p -0.100 1910.63p 0.100 2140.62p 0.100 2160.63p -0.100) td=8.5p
vdn d_sn dcm pwl(
+ 0.00p -0.100 390.63p -0.100 410.63p 0.100 765.62p 0.100 785.62p -0.100 828.13p -0.100
+ 848.12p 0.100 1140.62p 0.100 1160.62p -0.100 1265.63p -0.100 1285.62p 0.100 1515.63p 0.100
+ 1535.62p -0.100 1578.12p -0.100 1598.12p 0.100 1640.62p 0.100 1660.62p -0.100 1703.13p -0.100
+ 1723.12p 0.100 1890.63p 0.100 1910.63p -0.100 2140.62p -0.100 2160.63p 0.100) td=8.5p
rdp d_sp d_p 50
rdn d_sn d_n 50

xdut d_p d_n ckd_p ckd_n cke_p cke_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ibias vcc_dut 0 latch_bank

* four demultiplexers as loads, clocked at gate level as the divider delivers
* ck4 and ck2 lag by 62.5 ps and 187.5 ps, given as phase so that neither sits at its crossing
* through the operating point: with the 2 GHz latches' skewed clock pairs balanced, the
* operating point at ff_cold was not found even with the 1 nS shunts
vck4p ck4_sp 0 sin({vcc-1.3} 0.19 4g 0 0 -90)
vck4n ck4_sn 0 sin({vcc-1.3} -0.19 4g 0 0 -90)
vck2p ck2_sp 0 sin({vcc-1.3} 0.19 2g 0 0 -135)
vck2n ck2_sn 0 sin({vcc-1.3} -0.19 2g 0 0 -135)
rck4p ck4_sp ck4_p 50
rck4n ck4_sn ck4_n 50
rck2p ck2_sp ck2_p 50
rck2n ck2_sn ck2_n 50
idm0 vcc ib0 50u
xdm0 q0_p q0_n ck4_p ck4_n ck2_p ck2_n o00p o00n o01p o01n o02p o02n o03p o03n ib0 vcc 0 demux4
idm1 vcc ib1 50u
xdm1 q1_p q1_n ck4_p ck4_n ck2_p ck2_n o10p o10n o11p o11n o12p o12n o13p o13n ib1 vcc 0 demux4
idm2 vcc ib2 50u
xdm2 q2_p q2_n ck4_p ck4_n ck2_p ck2_n o20p o20n o21p o21n o22p o22n o23p o23n ib2 vcc 0 demux4
idm3 vcc ib3 50u
xdm3 q3_p q3_n ck4_p ck4_n ck2_p ck2_n o30p o30n o31p o31n o32p o32n o33p o33n ib3 vcc 0 demux4

.control
save all
tran 0.5p 2152.5p

let dq0 = v(q0_p) - v(q0_n)
let dq1 = v(q1_p) - v(q1_n)
let dq2 = v(q2_p) - v(q2_n)
let dq3 = v(q3_p) - v(q3_n)
let dck = v(ckd_p) - v(ckd_n)
linearize dq0 dq1 dq2 dq3 dck

compose exp0 values 1 0 0 0 0 0 0 1 0 0 0 0 0
compose exp1 values 1 0 0 0 1 0 0 1 0 0 1 1 0
compose exp2 values 1 0 0 0 1 0 0 1 0 0 1 1 0
compose exp3 values 1 0 0 0 0 0 0 1 0 0 0 0 0
* compare every output with the pattern in the middle of each slot
let errors = 0
let n = 0
while n < 13
  let index = ((3 + n) * 125p + 90.0p) / 0.5p
  if (dq0[index] gt 0) ne exp0[n]
    let errors = errors + 1
  end
  if (dq1[index] gt 0) ne exp1[n]
    let errors = errors + 1
  end
  if (dq2[index] gt 0) ne exp2[n]
    let errors = errors + 1
  end
  if (dq3[index] gt 0) ne exp3[n]
    let errors = errors + 1
  end
  let n = n + 1
end
echo "errors = $&errors"

* time the first q0 change after 1 ns from the CKD rising crossing before it
let n = length(time)
let tm = time[1,n-1]
let tend = time[n-1]
let xq = (dq0[0,n-2] * dq0[1,n-1]) lt 0
let xck = (dck[0,n-2] lt 0) * (dck[1,n-1] ge 0)
let tq = tend - vecmax(xq * (tend - tm) * (tm gt 1n))
let ck_to_q_ps = (tq - vecmax(xck * tm * (tm lt tq))) * 1e12
echo "ck_to_q_ps = $&ck_to_q_ps"
setplot tran1
let ivcc_ma = mean(i(vmeter)) * 1000
echo "ivcc_ma = $&ivcc_ma"
set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
