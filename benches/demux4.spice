Demultiplexer: PRBS7 at 8 Gb/s split four ways
* 1 nS from every node to ground lets the operating point converge with every clock at its crossing
.option rshunt=1e9

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmeter vcc vcc_dut 0
ibias vcc ibias 50u

* gate-level clocks as the divider delivers them, 4 GHz and 2 GHz
vck4p ck4_sp 0 sin({vcc-1.3} 0.19 4g 0 0 0)
vck4n ck4_sn 0 sin({vcc-1.3} -0.19 4g 0 0 0)
vck2p ck2_sp 0 sin({vcc-1.3} 0.19 2g 125p 0 0)
vck2n ck2_sn 0 sin({vcc-1.3} -0.19 2g 125p 0 0)
rck4p ck4_sp ck4_p 50
rck4n ck4_sn ck4_n 50
rck2p ck2_sp ck2_p 50
rck2n ck2_sn ck2_n 50

* data at 8 Gb/s, 380 mVppd at vcc - 0.215 V, 25 ps edges
vdcm dcm 0 {vcc-0.215}
vdp d_sp dcm pwl(
+ 0.00p -0.095 70.00p -0.095 95.00p 0.095 320.00p 0.095 345.00p -0.095 445.00p -0.095
+ 470.00p 0.095 570.00p 0.095 595.00p -0.095 695.00p -0.095 720.00p 0.095 945.00p 0.095
+ 970.00p -0.095 1070.00p -0.095 1095.00p 0.095 1570.00p 0.095 1595.00p -0.095 1695.00p -0.095
+ 1720.00p 0.095 1945.00p 0.095 1970.00p -0.095 2320.00p -0.095 2345.00p 0.095 2570.00p 0.095
+ 2595.00p -0.095 2695.00p -0.095 2720.00p 0.095 2820.00p 0.095 2845.00p -0.095 3070.00p -0.095
+ 3095.00p 0.095 3195.00p 0.095 3220.00p -0.095 3320.00p -0.095 3345.00p 0.095 3695.00p 0.095
+ 3720.00p -0.095 3820.00p -0.095 3845.00p 0.095 4195.00p 0.095 4220.00p -0.095 4445.00p -0.095
+ 4470.00p 0.095 4695.00p 0.095 4720.00p -0.095 4945.00p -0.095 4970.00p 0.095 5070.00p 0.095
+ 5095.00p -0.095 5195.00p -0.095 5220.00p 0.095 5320.00p 0.095 5345.00p -0.095 5445.00p -0.095
+ 5470.00p 0.095 5570.00p 0.095 5595.00p -0.095 5695.00p -0.095 5720.00p 0.095 6570.00p 0.095
+ 6595.00p -0.095)
vdn d_sn dcm pwl(
+ 0.00p 0.095 70.00p 0.095 95.00p -0.095 320.00p -0.095 345.00p 0.095 445.00p 0.095
+ 470.00p -0.095 570.00p -0.095 595.00p 0.095 695.00p 0.095 720.00p -0.095 945.00p -0.095
+ 970.00p 0.095 1070.00p 0.095 1095.00p -0.095 1570.00p -0.095 1595.00p 0.095 1695.00p 0.095
+ 1720.00p -0.095 1945.00p -0.095 1970.00p 0.095 2320.00p 0.095 2345.00p -0.095 2570.00p -0.095
+ 2595.00p 0.095 2695.00p 0.095 2720.00p -0.095 2820.00p -0.095 2845.00p 0.095 3070.00p 0.095
+ 3095.00p -0.095 3195.00p -0.095 3220.00p 0.095 3320.00p 0.095 3345.00p -0.095 3695.00p -0.095
+ 3720.00p 0.095 3820.00p 0.095 3845.00p -0.095 4195.00p -0.095 4220.00p 0.095 4445.00p 0.095
+ 4470.00p -0.095 4695.00p -0.095 4720.00p 0.095 4945.00p 0.095 4970.00p -0.095 5070.00p -0.095
+ 5095.00p 0.095 5195.00p 0.095 5220.00p -0.095 5320.00p -0.095 5345.00p 0.095 5445.00p 0.095
+ 5470.00p -0.095 5570.00p -0.095 5595.00p 0.095 5695.00p 0.095 5720.00p -0.095 6570.00p -0.095
+ 6595.00p 0.095)
rdp d_sp in_p 50
rdn d_sn in_n 50

xdut in_p in_n ck4_p ck4_n ck2_p ck2_n o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n ibias vcc_dut 0 demux4

* converters as loads
xc0 o0_p o0_n c0 vcc vdd 0 cml2cmos
xc1 o1_p o1_n c1 vcc vdd 0 cml2cmos
xc2 o2_p o2_n c2 vcc vdd 0 cml2cmos
xc3 o3_p o3_n c3 vcc vdd 0 cml2cmos

.control
save all
tran 1p 6435p
let ivcc_ma = mean(i(vmeter)) * 1000
let do0 = v(o0_p) - v(o0_n)
let do1 = v(o1_p) - v(o1_n)
let do2 = v(o2_p) - v(o2_n)
let do3 = v(o3_p) - v(o3_n)
linearize do0 do1 do2 do3
compose exp0 values 0 1 0 0 0 1 1 1 1 0
compose exp1 values 1 1 1 0 1 0 0 0 0 1
compose exp2 values 1 1 1 1 0 1 1 0 0 0
compose exp3 values 0 1 0 1 0 1 1 1 1 1
let errors = 0
let n = 0
while n < 10
  let index = ((2 + n) * 500p + 415p) / 1p
  if (do0[index] gt 0) ne exp0[n]
    let errors = errors + 1
  end
  if (do1[index] gt 0) ne exp1[n]
    let errors = errors + 1
  end
  if (do2[index] gt 0) ne exp2[n]
    let errors = errors + 1
  end
  if (do3[index] gt 0) ne exp3[n]
    let errors = errors + 1
  end
  let n = n + 1
end
echo "errors = $&errors"
setplot tran1
echo "ivcc_ma = $&ivcc_ma"
set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
