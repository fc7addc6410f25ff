* Kerla lane, pads to CMOS streams

* Wire loads are estimates on 1 um Metal2 and Metal3 at 0.15 fF/um and 0.1 ohm/um.
* A wire gets a series Rparasitic from 100 um up, split as a pi section.

* Long differential wire, half its capacitance at each end
.subckt lane_wire a_p a_n b_p b_n vss c=10f r=10
xcap a_p vss cparasitic c={c/2}
xcan a_n vss cparasitic c={c/2}
xcbp b_p vss cparasitic c={c/2}
xcbn b_n vss cparasitic c={c/2}
xrp a_p b_p Rparasitic r={r}
xrn a_n b_n Rparasitic r={r}
.ends lane_wire

* Clock wire from the interpolator to latch_bank and clkdiv, about 150 um
.subckt lane_ckwire a_p a_n b_p b_n vss
xwire a_p a_n b_p b_n vss lane_wire c=22f r=15
.ends lane_ckwire

* Pads to latch inputs
.subckt lane_front pad_p pad_n dl_p dl_n ib_ctle ib_limamp vcc_term vcc_ctle vcc_limamp vss
xterm pad_p pad_n vcc_term vss rx_term

* pads to ctle, 40 um
xcpad_p pad_p vss cparasitic c=6f
xcpad_n pad_n vss cparasitic c=6f
xctle pad_p pad_n eq_p eq_n ib_ctle vcc_ctle vss ctle

* ctle to limamp, 20 um
xceq_p eq_p vss cparasitic c=3f
xceq_n eq_n vss cparasitic c=3f
xlimamp eq_p eq_n lim_p lim_n ib_limamp vcc_limamp vss limamp

* limamp to the latch bank, 100 um
xwdata lim_p lim_n dl_p dl_n vss lane_wire c=15f r=10
.ends lane_front

.subckt lane pad_p pad_n cki_p cki_n ckq_p ckq_n
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sdi sdq
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14 se15 sei seq
+ iref s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ck1g
+ vcc_term vcc_ctle vcc_limamp vcc_pi vcc_latch vcc_clkdiv vcc_demux vcc_c2c vcc_bias vdd vss

* bias, ib9 to ib11 spare
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc_bias vss bias
* bias lines, about 300 um each
xcib0 ib0 vss cparasitic c=45f
xcib1 ib1 vss cparasitic c=45f
xcib2 ib2 vss cparasitic c=45f
xcib3 ib3 vss cparasitic c=45f
xcib4 ib4 vss cparasitic c=45f
xcib5 ib5 vss cparasitic c=45f
xcib6 ib6 vss cparasitic c=45f
xcib7 ib7 vss cparasitic c=45f
xcib8 ib8 vss cparasitic c=45f

* front end
xfront pad_p pad_n dl_p dl_n ib0 ib1 vcc_term vcc_ctle vcc_limamp vss lane_front

* interpolator
xpi cki_p cki_n ckq_p ckq_n ckd_p ckd_n cke_p cke_n
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sdi sdq
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14 se15 sei seq
+ ib2 vcc_pi vdd vss pi
* clock input wires from the bench pads, 50 um
xccki_p cki_p vss cparasitic c=8f
xccki_n cki_n vss cparasitic c=8f
xcckq_p ckq_p vss cparasitic c=8f
xcckq_n ckq_n vss cparasitic c=8f
* steering lines from the logic, about 200 um each
xcsd0 sd0 vss cparasitic c=30f
xcsd1 sd1 vss cparasitic c=30f
xcsd2 sd2 vss cparasitic c=30f
xcsd3 sd3 vss cparasitic c=30f
xcsd4 sd4 vss cparasitic c=30f
xcsd5 sd5 vss cparasitic c=30f
xcsd6 sd6 vss cparasitic c=30f
xcsd7 sd7 vss cparasitic c=30f
xcsd8 sd8 vss cparasitic c=30f
xcsd9 sd9 vss cparasitic c=30f
xcsd10 sd10 vss cparasitic c=30f
xcsd11 sd11 vss cparasitic c=30f
xcsd12 sd12 vss cparasitic c=30f
xcsd13 sd13 vss cparasitic c=30f
xcsd14 sd14 vss cparasitic c=30f
xcsd15 sd15 vss cparasitic c=30f
xcsdi sdi vss cparasitic c=30f
xcsdq sdq vss cparasitic c=30f
xcse0 se0 vss cparasitic c=30f
xcse1 se1 vss cparasitic c=30f
xcse2 se2 vss cparasitic c=30f
xcse3 se3 vss cparasitic c=30f
xcse4 se4 vss cparasitic c=30f
xcse5 se5 vss cparasitic c=30f
xcse6 se6 vss cparasitic c=30f
xcse7 se7 vss cparasitic c=30f
xcse8 se8 vss cparasitic c=30f
xcse9 se9 vss cparasitic c=30f
xcse10 se10 vss cparasitic c=30f
xcse11 se11 vss cparasitic c=30f
xcse12 se12 vss cparasitic c=30f
xcse13 se13 vss cparasitic c=30f
xcse14 se14 vss cparasitic c=30f
xcse15 se15 vss cparasitic c=30f
xcsei sei vss cparasitic c=30f
xcseq seq vss cparasitic c=30f

* CKD and CKE to the latch bank and the divider
xwckd ckd_p ckd_n ckdl_p ckdl_n vss lane_ckwire
xwcke cke_p cke_n ckel_p ckel_n vss lane_ckwire

* latch bank
xlatch dl_p dl_n ckdl_p ckdl_n ckel_p ckel_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ib3 vcc_latch vss latch_bank
* retimed streams to the demultiplexers, 60 um
xcq0_p q0_p vss cparasitic c=9f
xcq0_n q0_n vss cparasitic c=9f
xcq1_p q1_p vss cparasitic c=9f
xcq1_n q1_n vss cparasitic c=9f
xcq2_p q2_p vss cparasitic c=9f
xcq2_n q2_n vss cparasitic c=9f
xcq3_p q3_p vss cparasitic c=9f
xcq3_n q3_n vss cparasitic c=9f

* divider
xdiv ckdl_p ckdl_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ib4 vcc_clkdiv vss clkdiv
* ck4 and ck2 spines past the four demultiplexers, about 200 um
xwck4 ck4_p ck4_n ck4l_p ck4l_n vss lane_wire c=30f r=20
xwck2 ck2_p ck2_n ck2l_p ck2l_n vss lane_wire c=30f r=20
* ck1 to its converter, 40 um
xcck1_p ck1_p vss cparasitic c=6f
xcck1_n ck1_n vss cparasitic c=6f

* demultiplexers, one a latch bank output
xdmx0 q0_p q0_n ck4l_p ck4l_n ck2l_p ck2l_n o00_p o00_n o01_p o01_n o02_p o02_n o03_p o03_n ib5 vcc_demux vss demux4
xdmx1 q1_p q1_n ck4l_p ck4l_n ck2l_p ck2l_n o10_p o10_n o11_p o11_n o12_p o12_n o13_p o13_n ib6 vcc_demux vss demux4
xdmx2 q2_p q2_n ck4l_p ck4l_n ck2l_p ck2l_n o20_p o20_n o21_p o21_n o22_p o22_n o23_p o23_n ib7 vcc_demux vss demux4
xdmx3 q3_p q3_n ck4l_p ck4l_n ck2l_p ck2l_n o30_p o30_n o31_p o31_n o32_p o32_n o33_p o33_n ib8 vcc_demux vss demux4
* demultiplexer outputs to the converters, 20 um
xco00_p o00_p vss cparasitic c=3f
xco00_n o00_n vss cparasitic c=3f
xco01_p o01_p vss cparasitic c=3f
xco01_n o01_n vss cparasitic c=3f
xco02_p o02_p vss cparasitic c=3f
xco02_n o02_n vss cparasitic c=3f
xco03_p o03_p vss cparasitic c=3f
xco03_n o03_n vss cparasitic c=3f
xco10_p o10_p vss cparasitic c=3f
xco10_n o10_n vss cparasitic c=3f
xco11_p o11_p vss cparasitic c=3f
xco11_n o11_n vss cparasitic c=3f
xco12_p o12_p vss cparasitic c=3f
xco12_n o12_n vss cparasitic c=3f
xco13_p o13_p vss cparasitic c=3f
xco13_n o13_n vss cparasitic c=3f
xco20_p o20_p vss cparasitic c=3f
xco20_n o20_n vss cparasitic c=3f
xco21_p o21_p vss cparasitic c=3f
xco21_n o21_n vss cparasitic c=3f
xco22_p o22_p vss cparasitic c=3f
xco22_n o22_n vss cparasitic c=3f
xco23_p o23_p vss cparasitic c=3f
xco23_n o23_n vss cparasitic c=3f
xco30_p o30_p vss cparasitic c=3f
xco30_n o30_n vss cparasitic c=3f
xco31_p o31_p vss cparasitic c=3f
xco31_n o31_n vss cparasitic c=3f
xco32_p o32_p vss cparasitic c=3f
xco32_n o32_n vss cparasitic c=3f
xco33_p o33_p vss cparasitic c=3f
xco33_n o33_n vss cparasitic c=3f

* converters, stream 4 x latch output + demultiplexer output
xc2c0 o00_p o00_n s0 vcc_c2c vdd vss cml2cmos
xc2c1 o01_p o01_n s1 vcc_c2c vdd vss cml2cmos
xc2c2 o02_p o02_n s2 vcc_c2c vdd vss cml2cmos
xc2c3 o03_p o03_n s3 vcc_c2c vdd vss cml2cmos
xc2c4 o10_p o10_n s4 vcc_c2c vdd vss cml2cmos
xc2c5 o11_p o11_n s5 vcc_c2c vdd vss cml2cmos
xc2c6 o12_p o12_n s6 vcc_c2c vdd vss cml2cmos
xc2c7 o13_p o13_n s7 vcc_c2c vdd vss cml2cmos
xc2c8 o20_p o20_n s8 vcc_c2c vdd vss cml2cmos
xc2c9 o21_p o21_n s9 vcc_c2c vdd vss cml2cmos
xc2c10 o22_p o22_n s10 vcc_c2c vdd vss cml2cmos
xc2c11 o23_p o23_n s11 vcc_c2c vdd vss cml2cmos
xc2c12 o30_p o30_n s12 vcc_c2c vdd vss cml2cmos
xc2c13 o31_p o31_n s13 vcc_c2c vdd vss cml2cmos
xc2c14 o32_p o32_n s14 vcc_c2c vdd vss cml2cmos
xc2c15 o33_p o33_n s15 vcc_c2c vdd vss cml2cmos
* ck1g carries deser8's three clock cells (31 fF) and 18 fF of wire, three times a stream's load
xc2cck ck1_p ck1_n ck1g vcc_c2c vdd vss cml2cmos mult=3
* stream wires to the 1:8 stage, about 100 um
xcs0 s0 vss cparasitic c=15f
xcs1 s1 vss cparasitic c=15f
xcs2 s2 vss cparasitic c=15f
xcs3 s3 vss cparasitic c=15f
xcs4 s4 vss cparasitic c=15f
xcs5 s5 vss cparasitic c=15f
xcs6 s6 vss cparasitic c=15f
xcs7 s7 vss cparasitic c=15f
xcs8 s8 vss cparasitic c=15f
xcs9 s9 vss cparasitic c=15f
xcs10 s10 vss cparasitic c=15f
xcs11 s11 vss cparasitic c=15f
xcs12 s12 vss cparasitic c=15f
xcs13 s13 vss cparasitic c=15f
xcs14 s14 vss cparasitic c=15f
xcs15 s15 vss cparasitic c=15f
xcck1g ck1g vss cparasitic c=15f
.ends lane
