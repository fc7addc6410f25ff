Phase interpolator: 64 static codes and quadrant steps with skewed lines

* Start the switch gates at their logic levels. From an all-zero guess every
* driver output floats on the first iteration, the switches then push the
* emitter and tail nodes far off, and the HBT self-heating goes to NaN.
.nodeset v(xdut.xdata.xc0.sd)={vdd}
.nodeset v(xdut.xdata.xc0.sb)=0
.nodeset v(xdut.xdata.xc0.s1)=0
.nodeset v(xdut.xdata.xc0.sq)={vdd}
.nodeset v(xdut.xdata.xc1.sd)={vdd}
.nodeset v(xdut.xdata.xc1.sb)=0
.nodeset v(xdut.xdata.xc1.s1)=0
.nodeset v(xdut.xdata.xc1.sq)={vdd}
.nodeset v(xdut.xdata.xc2.sd)={vdd}
.nodeset v(xdut.xdata.xc2.sb)=0
.nodeset v(xdut.xdata.xc2.s1)=0
.nodeset v(xdut.xdata.xc2.sq)={vdd}
.nodeset v(xdut.xdata.xc3.sd)={vdd}
.nodeset v(xdut.xdata.xc3.sb)=0
.nodeset v(xdut.xdata.xc3.s1)=0
.nodeset v(xdut.xdata.xc3.sq)={vdd}
.nodeset v(xdut.xdata.xc4.sd)={vdd}
.nodeset v(xdut.xdata.xc4.sb)=0
.nodeset v(xdut.xdata.xc4.s1)=0
.nodeset v(xdut.xdata.xc4.sq)={vdd}
.nodeset v(xdut.xdata.xc5.sd)={vdd}
.nodeset v(xdut.xdata.xc5.sb)=0
.nodeset v(xdut.xdata.xc5.s1)=0
.nodeset v(xdut.xdata.xc5.sq)={vdd}
.nodeset v(xdut.xdata.xc6.sd)={vdd}
.nodeset v(xdut.xdata.xc6.sb)=0
.nodeset v(xdut.xdata.xc6.s1)=0
.nodeset v(xdut.xdata.xc6.sq)={vdd}
.nodeset v(xdut.xdata.xc7.sd)={vdd}
.nodeset v(xdut.xdata.xc7.sb)=0
.nodeset v(xdut.xdata.xc7.s1)=0
.nodeset v(xdut.xdata.xc7.sq)={vdd}
.nodeset v(xdut.xdata.xc8.sd)={vdd}
.nodeset v(xdut.xdata.xc8.sb)=0
.nodeset v(xdut.xdata.xc8.s1)=0
.nodeset v(xdut.xdata.xc8.sq)={vdd}
.nodeset v(xdut.xdata.xc9.sd)={vdd}
.nodeset v(xdut.xdata.xc9.sb)=0
.nodeset v(xdut.xdata.xc9.s1)=0
.nodeset v(xdut.xdata.xc9.sq)={vdd}
.nodeset v(xdut.xdata.xc10.sd)={vdd}
.nodeset v(xdut.xdata.xc10.sb)=0
.nodeset v(xdut.xdata.xc10.s1)=0
.nodeset v(xdut.xdata.xc10.sq)={vdd}
.nodeset v(xdut.xdata.xc11.sd)={vdd}
.nodeset v(xdut.xdata.xc11.sb)=0
.nodeset v(xdut.xdata.xc11.s1)=0
.nodeset v(xdut.xdata.xc11.sq)={vdd}
.nodeset v(xdut.xdata.xc12.sd)={vdd}
.nodeset v(xdut.xdata.xc12.sb)=0
.nodeset v(xdut.xdata.xc12.s1)=0
.nodeset v(xdut.xdata.xc12.sq)={vdd}
.nodeset v(xdut.xdata.xc13.sd)={vdd}
.nodeset v(xdut.xdata.xc13.sb)=0
.nodeset v(xdut.xdata.xc13.s1)=0
.nodeset v(xdut.xdata.xc13.sq)={vdd}
.nodeset v(xdut.xdata.xc14.sd)={vdd}
.nodeset v(xdut.xdata.xc14.sb)=0
.nodeset v(xdut.xdata.xc14.s1)=0
.nodeset v(xdut.xdata.xc14.sq)={vdd}
.nodeset v(xdut.xdata.xc15.sd)=0
.nodeset v(xdut.xdata.xc15.sb)={vdd}
.nodeset v(xdut.xdata.xc15.s1)={vdd}
.nodeset v(xdut.xdata.xc15.sq)=0
.nodeset v(xdut.xdata.sib)={vdd}
.nodeset v(xdut.xdata.sit)=0
.nodeset v(xdut.xdata.xsdi.an)={vdd}
.nodeset v(xdut.xdata.xsdi.ad)=0
.nodeset v(xdut.xdata.sqb)={vdd}
.nodeset v(xdut.xdata.sqt)=0
.nodeset v(xdut.xdata.xsdq.an)={vdd}
.nodeset v(xdut.xdata.xsdq.ad)=0
.nodeset v(xdut.xedge.xc0.sd)=0
.nodeset v(xdut.xedge.xc0.sb)={vdd}
.nodeset v(xdut.xedge.xc0.s1)={vdd}
.nodeset v(xdut.xedge.xc0.sq)=0
.nodeset v(xdut.xedge.xc1.sd)=0
.nodeset v(xdut.xedge.xc1.sb)={vdd}
.nodeset v(xdut.xedge.xc1.s1)={vdd}
.nodeset v(xdut.xedge.xc1.sq)=0
.nodeset v(xdut.xedge.xc2.sd)=0
.nodeset v(xdut.xedge.xc2.sb)={vdd}
.nodeset v(xdut.xedge.xc2.s1)={vdd}
.nodeset v(xdut.xedge.xc2.sq)=0
.nodeset v(xdut.xedge.xc3.sd)=0
.nodeset v(xdut.xedge.xc3.sb)={vdd}
.nodeset v(xdut.xedge.xc3.s1)={vdd}
.nodeset v(xdut.xedge.xc3.sq)=0
.nodeset v(xdut.xedge.xc4.sd)=0
.nodeset v(xdut.xedge.xc4.sb)={vdd}
.nodeset v(xdut.xedge.xc4.s1)={vdd}
.nodeset v(xdut.xedge.xc4.sq)=0
.nodeset v(xdut.xedge.xc5.sd)=0
.nodeset v(xdut.xedge.xc5.sb)={vdd}
.nodeset v(xdut.xedge.xc5.s1)={vdd}
.nodeset v(xdut.xedge.xc5.sq)=0
.nodeset v(xdut.xedge.xc6.sd)=0
.nodeset v(xdut.xedge.xc6.sb)={vdd}
.nodeset v(xdut.xedge.xc6.s1)={vdd}
.nodeset v(xdut.xedge.xc6.sq)=0
.nodeset v(xdut.xedge.xc7.sd)=0
.nodeset v(xdut.xedge.xc7.sb)={vdd}
.nodeset v(xdut.xedge.xc7.s1)={vdd}
.nodeset v(xdut.xedge.xc7.sq)=0
.nodeset v(xdut.xedge.xc8.sd)=0
.nodeset v(xdut.xedge.xc8.sb)={vdd}
.nodeset v(xdut.xedge.xc8.s1)={vdd}
.nodeset v(xdut.xedge.xc8.sq)=0
.nodeset v(xdut.xedge.xc9.sd)=0
.nodeset v(xdut.xedge.xc9.sb)={vdd}
.nodeset v(xdut.xedge.xc9.s1)={vdd}
.nodeset v(xdut.xedge.xc9.sq)=0
.nodeset v(xdut.xedge.xc10.sd)=0
.nodeset v(xdut.xedge.xc10.sb)={vdd}
.nodeset v(xdut.xedge.xc10.s1)={vdd}
.nodeset v(xdut.xedge.xc10.sq)=0
.nodeset v(xdut.xedge.xc11.sd)=0
.nodeset v(xdut.xedge.xc11.sb)={vdd}
.nodeset v(xdut.xedge.xc11.s1)={vdd}
.nodeset v(xdut.xedge.xc11.sq)=0
.nodeset v(xdut.xedge.xc12.sd)=0
.nodeset v(xdut.xedge.xc12.sb)={vdd}
.nodeset v(xdut.xedge.xc12.s1)={vdd}
.nodeset v(xdut.xedge.xc12.sq)=0
.nodeset v(xdut.xedge.xc13.sd)=0
.nodeset v(xdut.xedge.xc13.sb)={vdd}
.nodeset v(xdut.xedge.xc13.s1)={vdd}
.nodeset v(xdut.xedge.xc13.sq)=0
.nodeset v(xdut.xedge.xc14.sd)=0
.nodeset v(xdut.xedge.xc14.sb)={vdd}
.nodeset v(xdut.xedge.xc14.s1)={vdd}
.nodeset v(xdut.xedge.xc14.sq)=0
.nodeset v(xdut.xedge.xc15.sd)={vdd}
.nodeset v(xdut.xedge.xc15.sb)=0
.nodeset v(xdut.xedge.xc15.s1)=0
.nodeset v(xdut.xedge.xc15.sq)={vdd}
.nodeset v(xdut.xedge.sib)=0
.nodeset v(xdut.xedge.sit)={vdd}
.nodeset v(xdut.xedge.xsdi.an)=0
.nodeset v(xdut.xedge.xsdi.ad)={vdd}
.nodeset v(xdut.xedge.sqb)={vdd}
.nodeset v(xdut.xedge.sqt)=0
.nodeset v(xdut.xedge.xsdq.an)={vdd}
.nodeset v(xdut.xedge.xsdq.ad)=0

* supplies and bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iib vcc ib 50u

* I and Q clocks, 500 mVppd at vcc - 0.3 V through 50 ohm, 25 ps edges.
* They start from their common mode: a pulse source would hold one side of
* every pair on through the operating point, and the self-heating left
* behind would skew the duty cycle for many ns.
vip gip 0 pwl(0.00p {vcc-0.3} 12.50p {vcc-0.175} 50.00p {vcc-0.175} 75.00p {vcc-0.425} 112.50p {vcc-0.425} 137.50p {vcc-0.175}) r=12.50p
vin gin 0 pwl(0.00p {vcc-0.3} 12.50p {vcc-0.425} 50.00p {vcc-0.425} 75.00p {vcc-0.175} 112.50p {vcc-0.175} 137.50p {vcc-0.425}) r=12.50p
rip gip cki_p 50
rin gin cki_n 50
vqp gqp 0 pwl(0.00p {vcc-0.3} 31.25p {vcc-0.3} 43.75p {vcc-0.175} 81.25p {vcc-0.175} 106.25p {vcc-0.425} 143.75p {vcc-0.425} 168.75p {vcc-0.175}) r=43.75p
vqn gqn 0 pwl(0.00p {vcc-0.3} 31.25p {vcc-0.3} 43.75p {vcc-0.425} 81.25p {vcc-0.425} 106.25p {vcc-0.175} 143.75p {vcc-0.175} 168.75p {vcc-0.425}) r=43.75p
rqp gqp ckq_p 50
rqn gqn ckq_n 50

xdut cki_p cki_n ckq_p ckq_n ckd_p ckd_n cke_p cke_n
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sdi sdq
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14 se15 sei seq
+ ib vcc vdd 0 pi

* CKE goes to the latch bank alone, which is not in this testbench: an estimated 30 fF a side
xlcke_p cke_p 0 cparasitic c=30f
xlcke_n cke_n 0 cparasitic c=30f
* CKD drives clkdiv and the latch bank. The latch bank keeps its half of the
* 30 fF estimate for both clock inputs.
xlckd_p ckd_p 0 cparasitic c=15f
xlckd_n ckd_n 0 cparasitic c=15f

* divider on CKD with its own supply, so vcc_ma stays the interpolator's
vvccd vccd 0 {vcc}
iibd vccd ibd 50u
* bias line as in the lane, about 300 um
xcibd ibd 0 cparasitic c=45f
xdiv ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ibd vccd 0 clkdiv
* demultiplexer and converter clock inputs, estimated
xlck4_p ck4_p 0 cparasitic c=40f
xlck4_n ck4_n 0 cparasitic c=40f
xlck2_p ck2_p 0 cparasitic c=40f
xlck2_n ck2_n 0 cparasitic c=40f
xlck1_p ck1_p 0 cparasitic c=40f
xlck1_n ck1_n 0 cparasitic c=40f
* The dividers start from their balanced operating point, because an .ic on them
* fails every operating-point method in this deck. ck4 starts toggling within a few
* periods, before the first count at 625 ps, and a late start would show as skips.

* steering and sign lines as logic outputs with 50 ps edges
vsd0 sd0 0 pwl(0.00p {vdd} 1375.00p {vdd} 1425.00p 0 1625.00p 0 1675.00p {vdd} 2625.00p {vdd} 2675.00p 0 4000.00p 0 4050.00p {vdd} 4250.00p {vdd} 4300.00p 0 5250.00p 0 5300.00p {vdd} 6625.00p {vdd} 6675.00p 0 6875.00p 0 6925.00p {vdd} 7875.00p {vdd} 7925.00p 0 9250.00p 0 9300.00p {vdd} 9500.00p {vdd} 9550.00p 0 11250.00p 0 11300.00p {vdd} 19250.00p {vdd} 19300.00p 0 27250.00p 0 27300.00p {vdd} 35250.00p {vdd} 35300.00p 0)
vsd1 sd1 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 11750.00p 0 11800.00p {vdd} 19750.00p {vdd} 19800.00p 0 27750.00p 0 27800.00p {vdd} 35750.00p {vdd} 35800.00p 0)
vsd2 sd2 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 12250.00p 0 12300.00p {vdd} 20250.00p {vdd} 20300.00p 0 28250.00p 0 28300.00p {vdd} 36250.00p {vdd} 36300.00p 0)
vsd3 sd3 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 12750.00p 0 12800.00p {vdd} 20750.00p {vdd} 20800.00p 0 28750.00p 0 28800.00p {vdd} 36750.00p {vdd} 36800.00p 0)
vsd4 sd4 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 13250.00p 0 13300.00p {vdd} 21250.00p {vdd} 21300.00p 0 29250.00p 0 29300.00p {vdd} 37250.00p {vdd} 37300.00p 0)
vsd5 sd5 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 13750.00p 0 13800.00p {vdd} 21750.00p {vdd} 21800.00p 0 29750.00p 0 29800.00p {vdd} 37750.00p {vdd} 37800.00p 0)
vsd6 sd6 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 14250.00p 0 14300.00p {vdd} 22250.00p {vdd} 22300.00p 0 30250.00p 0 30300.00p {vdd} 38250.00p {vdd} 38300.00p 0)
vsd7 sd7 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 14750.00p 0 14800.00p {vdd} 22750.00p {vdd} 22800.00p 0 30750.00p 0 30800.00p {vdd} 38750.00p {vdd} 38800.00p 0)
vsd8 sd8 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 15250.00p 0 15300.00p {vdd} 23250.00p {vdd} 23300.00p 0 31250.00p 0 31300.00p {vdd} 39250.00p {vdd} 39300.00p 0)
vsd9 sd9 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 15750.00p 0 15800.00p {vdd} 23750.00p {vdd} 23800.00p 0 31750.00p 0 31800.00p {vdd} 39750.00p {vdd} 39800.00p 0)
vsd10 sd10 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 16250.00p 0 16300.00p {vdd} 24250.00p {vdd} 24300.00p 0 32250.00p 0 32300.00p {vdd} 40250.00p {vdd} 40300.00p 0)
vsd11 sd11 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 16750.00p 0 16800.00p {vdd} 24750.00p {vdd} 24800.00p 0 32750.00p 0 32800.00p {vdd} 40750.00p {vdd} 40800.00p 0)
vsd12 sd12 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 17250.00p 0 17300.00p {vdd} 25250.00p {vdd} 25300.00p 0 33250.00p 0 33300.00p {vdd} 41250.00p {vdd} 41300.00p 0)
vsd13 sd13 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 17750.00p 0 17800.00p {vdd} 25750.00p {vdd} 25800.00p 0 33750.00p 0 33800.00p {vdd} 41750.00p {vdd} 41800.00p 0)
vsd14 sd14 0 pwl(0.00p {vdd} 2625.00p {vdd} 2675.00p 0 5250.00p 0 5300.00p {vdd} 7875.00p {vdd} 7925.00p 0 18250.00p 0 18300.00p {vdd} 26250.00p {vdd} 26300.00p 0 34250.00p 0 34300.00p {vdd} 42250.00p {vdd} 42300.00p 0)
vsd15 sd15 0 pwl(0.00p 0 975.00p 0 1025.00p {vdd} 2125.00p {vdd} 2175.00p 0 2625.00p 0 2675.00p {vdd} 3600.00p {vdd} 3650.00p 0 4750.00p 0 4800.00p {vdd} 5250.00p {vdd} 5300.00p 0 6225.00p 0 6275.00p {vdd} 7375.00p {vdd} 7425.00p 0 7875.00p 0 7925.00p {vdd} 8850.00p {vdd} 8900.00p 0 10000.00p 0 10050.00p {vdd} 10500.00p {vdd} 10550.00p 0 18750.00p 0 18800.00p {vdd} 26750.00p {vdd} 26800.00p 0 34750.00p 0 34800.00p {vdd} 42750.00p {vdd} 42800.00p 0)
vsdi sdi 0 pwl(0.00p 0 1125.00p 0 1175.00p {vdd} 1975.00p {vdd} 2025.00p 0 2625.00p 0 2675.00p {vdd} 6375.00p {vdd} 6425.00p 0 7225.00p 0 7275.00p {vdd} 7875.00p {vdd} 7925.00p 0 18810.00p 0 18860.00p {vdd} 34810.00p {vdd} 34860.00p 0)
vsdq sdq 0 pwl(0.00p 0 3750.00p 0 3800.00p {vdd} 4600.00p {vdd} 4650.00p 0 5250.00p 0 5300.00p {vdd} 9000.00p {vdd} 9050.00p 0 9850.00p 0 9900.00p {vdd} 10500.00p {vdd} 10550.00p 0 26810.00p 0 26860.00p {vdd} 42810.00p {vdd} 42860.00p 0)
vse0 se0 0 pwl(0.00p 0 1375.00p 0 1425.00p {vdd} 1625.00p {vdd} 1675.00p 0 2625.00p 0 2675.00p {vdd} 4000.00p {vdd} 4050.00p 0 4250.00p 0 4300.00p {vdd} 5250.00p {vdd} 5300.00p 0 6625.00p 0 6675.00p {vdd} 6875.00p {vdd} 6925.00p 0 7875.00p 0 7925.00p {vdd} 9250.00p {vdd} 9300.00p 0 9500.00p 0 9550.00p {vdd} 11250.00p {vdd} 11300.00p 0 19250.00p 0 19300.00p {vdd} 27250.00p {vdd} 27300.00p 0 35250.00p 0 35300.00p {vdd})
vse1 se1 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 11750.00p {vdd} 11800.00p 0 19750.00p 0 19800.00p {vdd} 27750.00p {vdd} 27800.00p 0 35750.00p 0 35800.00p {vdd})
vse2 se2 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 12250.00p {vdd} 12300.00p 0 20250.00p 0 20300.00p {vdd} 28250.00p {vdd} 28300.00p 0 36250.00p 0 36300.00p {vdd})
vse3 se3 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 12750.00p {vdd} 12800.00p 0 20750.00p 0 20800.00p {vdd} 28750.00p {vdd} 28800.00p 0 36750.00p 0 36800.00p {vdd})
vse4 se4 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 13250.00p {vdd} 13300.00p 0 21250.00p 0 21300.00p {vdd} 29250.00p {vdd} 29300.00p 0 37250.00p 0 37300.00p {vdd})
vse5 se5 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 13750.00p {vdd} 13800.00p 0 21750.00p 0 21800.00p {vdd} 29750.00p {vdd} 29800.00p 0 37750.00p 0 37800.00p {vdd})
vse6 se6 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 14250.00p {vdd} 14300.00p 0 22250.00p 0 22300.00p {vdd} 30250.00p {vdd} 30300.00p 0 38250.00p 0 38300.00p {vdd})
vse7 se7 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 14750.00p {vdd} 14800.00p 0 22750.00p 0 22800.00p {vdd} 30750.00p {vdd} 30800.00p 0 38750.00p 0 38800.00p {vdd})
vse8 se8 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 15250.00p {vdd} 15300.00p 0 23250.00p 0 23300.00p {vdd} 31250.00p {vdd} 31300.00p 0 39250.00p 0 39300.00p {vdd})
vse9 se9 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 15750.00p {vdd} 15800.00p 0 23750.00p 0 23800.00p {vdd} 31750.00p {vdd} 31800.00p 0 39750.00p 0 39800.00p {vdd})
vse10 se10 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 16250.00p {vdd} 16300.00p 0 24250.00p 0 24300.00p {vdd} 32250.00p {vdd} 32300.00p 0 40250.00p 0 40300.00p {vdd})
vse11 se11 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 16750.00p {vdd} 16800.00p 0 24750.00p 0 24800.00p {vdd} 32750.00p {vdd} 32800.00p 0 40750.00p 0 40800.00p {vdd})
vse12 se12 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 17250.00p {vdd} 17300.00p 0 25250.00p 0 25300.00p {vdd} 33250.00p {vdd} 33300.00p 0 41250.00p 0 41300.00p {vdd})
vse13 se13 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 17750.00p {vdd} 17800.00p 0 25750.00p 0 25800.00p {vdd} 33750.00p {vdd} 33800.00p 0 41750.00p 0 41800.00p {vdd})
vse14 se14 0 pwl(0.00p 0 2625.00p 0 2675.00p {vdd} 5250.00p {vdd} 5300.00p 0 7875.00p 0 7925.00p {vdd} 18250.00p {vdd} 18300.00p 0 26250.00p 0 26300.00p {vdd} 34250.00p {vdd} 34300.00p 0 42250.00p 0 42300.00p {vdd})
vse15 se15 0 pwl(0.00p {vdd} 975.00p {vdd} 1025.00p 0 2125.00p 0 2175.00p {vdd} 2625.00p {vdd} 2675.00p 0 3600.00p 0 3650.00p {vdd} 4750.00p {vdd} 4800.00p 0 5250.00p 0 5300.00p {vdd} 6225.00p {vdd} 6275.00p 0 7375.00p 0 7425.00p {vdd} 7875.00p {vdd} 7925.00p 0 8850.00p 0 8900.00p {vdd} 10000.00p {vdd} 10050.00p 0 10500.00p 0 10550.00p {vdd} 18750.00p {vdd} 18800.00p 0 26750.00p 0 26800.00p {vdd} 34750.00p {vdd} 34800.00p 0 42750.00p 0 42800.00p {vdd})
vsei sei 0 pwl(0.00p {vdd} 3750.00p {vdd} 3800.00p 0 4600.00p 0 4650.00p {vdd} 5250.00p {vdd} 5300.00p 0 9000.00p 0 9050.00p {vdd} 9850.00p {vdd} 9900.00p 0 10500.00p 0 10550.00p {vdd} 26810.00p {vdd} 26860.00p 0 42810.00p 0 42860.00p {vdd})
vseq seq 0 pwl(0.00p 0 1125.00p 0 1175.00p {vdd} 1975.00p {vdd} 2025.00p 0 2625.00p 0 2675.00p {vdd} 6375.00p {vdd} 6425.00p 0 7225.00p 0 7275.00p {vdd} 7875.00p {vdd} 7925.00p 0 18810.00p 0 18860.00p {vdd} 34810.00p {vdd} 34860.00p 0)

.control
set wr_singlescale
set wr_vecnames
save v(ckd_p) v(ckd_n) v(cke_p) v(cke_n) v(cki_p) v(cki_n) v(ck4_p) v(ck4_n) i(vvcc) v(ib)
tran 5.00p 43250.00p
let vd = v(ckd_p) - v(ckd_n)
let ve = v(cke_p) - v(cke_n)
let vi = v(cki_p) - v(cki_n)
let v4 = v(ck4_p) - v(ck4_n)
let ivcc = -i(vvcc)
let vib = v(ib)
wrdata pi_wave.txt vd ve vi v4 ivcc vib

* rerun the first boundary test with every node saved for the stress figures
destroy all
delete all
save all
tran 5.00p 2625.00p
set filetype=ascii
write stress.raw
listing e
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc

.end
