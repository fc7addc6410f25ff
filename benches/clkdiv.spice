Clock divider: frequencies and skips under four demultiplexer loads
* 1 nS from every node to ground lets the operating point converge with every clock at its crossing
.option rshunt=1e9
.include circuits/demux4.spice

* supplies and bias
vcc vcc 0 {vcc}
vmeter vcc vcc_dut 0
ibias vcc ibias 50u

* CKD at 8 GHz, 500 mVppd at vcc - 0.2 V
vckdp ckd_sp 0 sin({vcc-0.2} 0.125 8g 0 0 0)
vckdn ckd_sn 0 sin({vcc-0.2} -0.125 8g 0 0 0)
rckdp ckd_sp ckd_p 50
rckdn ckd_sn ckd_n 50

xdut ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ibias vcc_dut 0 clkdiv

* start each divider in a set state
* The transient has no noise, so a divider that starts from its balanced operating point stays
* metastable for over 1 ns at ss_hot. An 80 mV offset stands in for the noise that starts it in
* silicon; either state is valid.
.ic v(xdut.d4_p)={vcc-0.46} v(xdut.d4_n)={vcc-0.54}
.ic v(xdut.d2_p)={vcc-0.46} v(xdut.d2_n)={vcc-0.54}
.ic v(xdut.d1_p)={vcc-0.46} v(xdut.d1_n)={vcc-0.54}

* four demultiplexers on ck4 and ck2, inputs held at a static level
vinp inp 0 {vcc-0.1}
vinn inn 0 {vcc-0.3}
idm0 vcc ib0 50u
idm1 vcc ib1 50u
idm2 vcc ib2 50u
idm3 vcc ib3 50u
xdm0 inp inn ck4_p ck4_n ck2_p ck2_n a0p a0n a1p a1n a2p a2n a3p a3n ib0 vcc 0 demux4
xdm1 inp inn ck4_p ck4_n ck2_p ck2_n b0p b0n b1p b1n b2p b2n b3p b3n ib1 vcc 0 demux4
xdm2 inp inn ck4_p ck4_n ck2_p ck2_n c0p c0n c1p c1n c2p c2n c3p c3n ib2 vcc 0 demux4
xdm3 inp inn ck4_p ck4_n ck2_p ck2_n e0p e0n e1p e1n e2p e2n e3p e3n ib3 vcc 0 demux4

* ck1 converter input estimate; with the converter itself and the four demultiplexers in place
* the operating point does not converge, so its input is modelled
xck1p ck1_p 0 cparasitic c=15f
xck1n ck1_n 0 cparasitic c=15f

.control
save all
tran 1p 5n
let ivcc_ma = mean(i(vmeter)) * 1000
let d4 = v(ck4_p) - v(ck4_n)
let d2 = v(ck2_p) - v(ck2_n)
let d1 = v(ck1_p) - v(ck1_n)
linearize d4 d2 d1
let n = length(time)
let tm = time[1,n-1]
let live = tm gt 1n
let tend = 5n

* count rising crossings after 1 ns and time the first and last
let x4 = (d4[0,n-2] lt 0) * (d4[1,n-1] ge 0) * live
let x2 = (d2[0,n-2] lt 0) * (d2[1,n-1] ge 0) * live
let x1 = (d1[0,n-2] lt 0) * (d1[1,n-1] ge 0) * live
let ck4_period_ps = (vecmax(x4 * tm) - tend + vecmax(x4 * (tend - tm))) / ((mean(x4) * length(x4)) - 1) * 1e12
let ck2_period_ps = (vecmax(x2 * tm) - tend + vecmax(x2 * (tend - tm))) / ((mean(x2) * length(x2)) - 1) * 1e12
let ck1_period_ps = (vecmax(x1 * tm) - tend + vecmax(x1 * (tend - tm))) / ((mean(x1) * length(x1)) - 1) * 1e12

* a missing or extra edge moves the count away from the span
let skips = abs(floor((vecmax(x4 * tm) - tend + vecmax(x4 * (tend - tm))) / 250p + 0.5) - (mean(x4) * length(x4)) + 1)
let skips = skips + abs(floor((vecmax(x2 * tm) - tend + vecmax(x2 * (tend - tm))) / 500p + 0.5) - (mean(x2) * length(x2)) + 1)
let skips = skips + abs(floor((vecmax(x1 * tm) - tend + vecmax(x1 * (tend - tm))) / 1n + 0.5) - (mean(x1) * length(x1)) + 1)
echo "ck4_period_ps = $&ck4_period_ps"
echo "ck2_period_ps = $&ck2_period_ps"
echo "ck1_period_ps = $&ck1_period_ps"
echo "skips = $&skips"
setplot tran1
echo "ivcc_ma = $&ivcc_ma"
set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
