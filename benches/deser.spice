Shift-and-load 1:8 stage fed through converters
.include benches/deser_streams.spice
.param rate=2g ui={1/rate} tstart=0
.param drop=0.12 swing=0.19

* loosen reltol to the ngspice default for this deck
* With 5200 MOSFETs the project's 1e-4 takes most of an hour a run; the figures here are tens of ps.
.option reltol=1e-3
* solve with KLU
* In reset at ss_cold the node between two off nMOS of each stack in dfrbp_1 is held by about
* 1e-14 S of leakage, below the absolute pivot limit of Sparse 1.3 (pivtol, 1e-13), and Sparse
* did not finish the operating point in 29.6 min of CPU. KLU takes these pivots.
.option klu
.csparam stop={tstart + 27 * ui}
.csparam release={tstart + 2.75 * ui}

* feed the supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* set the lane's ck1g-to-data delay at deser8's pins, in ns
* ck1g_to_data_ps of the lane bench (schematic, ck1 converter at mult=3): 243.02 ps at tt and
* 242.72 ps at ss_hot on the cells of commit 66b7086, and 244.51 ps at ss_cold and 244.79 ps
* at ff_cold on the cells of commit 21996d5, which are the same.
* ss_hot and ss_cold share vdd, so temperature tells them apart.
blane lane_ns 0 v = temper > 50 ? 0.24272 : (vdd > 1.23 ? 0.24479 : (vdd < 1.17 ? 0.24451 : 0.24302))

* add this bench's converter skew to the streams' lag
* Here the ck1g converter switches later than the median stream converter, by 11.3 ps at tt,
* 24.4 ps at ss_hot, 13.0 ps at ss_cold and 5.7 ps at ff_cold (deser bench runs with no skew
* added), so the streams leave their sources that much later to meet the lane's delay at the pins.
blag lag_ns 0 v = v(lane_ns) + (temper > 50 ? 0.0244 : (vdd > 1.23 ? 0.0057 : (vdd < 1.17 ? 0.0130 : 0.0113)))

* drive each converter from a demux4 output buffer
* The buffer's own rppd load (1.9 k, 0.19 V a side under a 0.12 V drop) is the source impedance,
* and each output has 20 um of wire to its converter as in the lane.
xrd0p d0_sp d0_p 0 rppd w=1u l=7.13u
xrd0n d0_sn d0_n 0 rppd w=1u l=7.13u
xcd0p d0_p 0 cparasitic c=3f
xcd0n d0_n 0 cparasitic c=3f
xrd1p d1_sp d1_p 0 rppd w=1u l=7.13u
xrd1n d1_sn d1_n 0 rppd w=1u l=7.13u
xcd1p d1_p 0 cparasitic c=3f
xcd1n d1_n 0 cparasitic c=3f
xrd2p d2_sp d2_p 0 rppd w=1u l=7.13u
xrd2n d2_sn d2_n 0 rppd w=1u l=7.13u
xcd2p d2_p 0 cparasitic c=3f
xcd2n d2_n 0 cparasitic c=3f
xrd3p d3_sp d3_p 0 rppd w=1u l=7.13u
xrd3n d3_sn d3_n 0 rppd w=1u l=7.13u
xcd3p d3_p 0 cparasitic c=3f
xcd3n d3_n 0 cparasitic c=3f
xrd4p d4_sp d4_p 0 rppd w=1u l=7.13u
xrd4n d4_sn d4_n 0 rppd w=1u l=7.13u
xcd4p d4_p 0 cparasitic c=3f
xcd4n d4_n 0 cparasitic c=3f
xrd5p d5_sp d5_p 0 rppd w=1u l=7.13u
xrd5n d5_sn d5_n 0 rppd w=1u l=7.13u
xcd5p d5_p 0 cparasitic c=3f
xcd5n d5_n 0 cparasitic c=3f
xrd6p d6_sp d6_p 0 rppd w=1u l=7.13u
xrd6n d6_sn d6_n 0 rppd w=1u l=7.13u
xcd6p d6_p 0 cparasitic c=3f
xcd6n d6_n 0 cparasitic c=3f
xrd7p d7_sp d7_p 0 rppd w=1u l=7.13u
xrd7n d7_sn d7_n 0 rppd w=1u l=7.13u
xcd7p d7_p 0 cparasitic c=3f
xcd7n d7_n 0 cparasitic c=3f
xrd8p d8_sp d8_p 0 rppd w=1u l=7.13u
xrd8n d8_sn d8_n 0 rppd w=1u l=7.13u
xcd8p d8_p 0 cparasitic c=3f
xcd8n d8_n 0 cparasitic c=3f
xrd9p d9_sp d9_p 0 rppd w=1u l=7.13u
xrd9n d9_sn d9_n 0 rppd w=1u l=7.13u
xcd9p d9_p 0 cparasitic c=3f
xcd9n d9_n 0 cparasitic c=3f
xrd10p d10_sp d10_p 0 rppd w=1u l=7.13u
xrd10n d10_sn d10_n 0 rppd w=1u l=7.13u
xcd10p d10_p 0 cparasitic c=3f
xcd10n d10_n 0 cparasitic c=3f
xrd11p d11_sp d11_p 0 rppd w=1u l=7.13u
xrd11n d11_sn d11_n 0 rppd w=1u l=7.13u
xcd11p d11_p 0 cparasitic c=3f
xcd11n d11_n 0 cparasitic c=3f
xrd12p d12_sp d12_p 0 rppd w=1u l=7.13u
xrd12n d12_sn d12_n 0 rppd w=1u l=7.13u
xcd12p d12_p 0 cparasitic c=3f
xcd12n d12_n 0 cparasitic c=3f
xrd13p d13_sp d13_p 0 rppd w=1u l=7.13u
xrd13n d13_sn d13_n 0 rppd w=1u l=7.13u
xcd13p d13_p 0 cparasitic c=3f
xcd13n d13_n 0 cparasitic c=3f
xrd14p d14_sp d14_p 0 rppd w=1u l=7.13u
xrd14n d14_sn d14_n 0 rppd w=1u l=7.13u
xcd14p d14_p 0 cparasitic c=3f
xcd14n d14_n 0 cparasitic c=3f
xrd15p d15_sp d15_p 0 rppd w=1u l=7.13u
xrd15n d15_sn d15_n 0 rppd w=1u l=7.13u
xcd15p d15_p 0 cparasitic c=3f
xcd15n d15_n 0 cparasitic c=3f
* ck1 from the divider's 0.15 mA buffer, 40 um of wire
xrckp ck_sp ck_p 0 rppd w=1u l=4.67u
xrckn ck_sn ck_n 0 rppd w=1u l=4.67u
xcckp ck_p 0 cparasitic c=6f
xcckn ck_n 0 cparasitic c=6f

* convert the sixteen streams and ck1 as the lane does
xc2c0 d0_p d0_n s0 vcc vdd 0 cml2cmos
xc2c1 d1_p d1_n s1 vcc vdd 0 cml2cmos
xc2c2 d2_p d2_n s2 vcc vdd 0 cml2cmos
xc2c3 d3_p d3_n s3 vcc vdd 0 cml2cmos
xc2c4 d4_p d4_n s4 vcc vdd 0 cml2cmos
xc2c5 d5_p d5_n s5 vcc vdd 0 cml2cmos
xc2c6 d6_p d6_n s6 vcc vdd 0 cml2cmos
xc2c7 d7_p d7_n s7 vcc vdd 0 cml2cmos
xc2c8 d8_p d8_n s8 vcc vdd 0 cml2cmos
xc2c9 d9_p d9_n s9 vcc vdd 0 cml2cmos
xc2c10 d10_p d10_n s10 vcc vdd 0 cml2cmos
xc2c11 d11_p d11_n s11 vcc vdd 0 cml2cmos
xc2c12 d12_p d12_n s12 vcc vdd 0 cml2cmos
xc2c13 d13_p d13_n s13 vcc vdd 0 cml2cmos
xc2c14 d14_p d14_n s14 vcc vdd 0 cml2cmos
xc2c15 d15_p d15_n s15 vcc vdd 0 cml2cmos
xc2cck ck_p ck_n ck1g vcc vdd 0 cml2cmos mult=3
* wire from the converters to deser8, as in the lane
xcs0 s0 0 cparasitic c=15f
xcs1 s1 0 cparasitic c=15f
xcs2 s2 0 cparasitic c=15f
xcs3 s3 0 cparasitic c=15f
xcs4 s4 0 cparasitic c=15f
xcs5 s5 0 cparasitic c=15f
xcs6 s6 0 cparasitic c=15f
xcs7 s7 0 cparasitic c=15f
xcs8 s8 0 cparasitic c=15f
xcs9 s9 0 cparasitic c=15f
xcs10 s10 0 cparasitic c=15f
xcs11 s11 0 cparasitic c=15f
xcs12 s12 0 cparasitic c=15f
xcs13 s13 0 cparasitic c=15f
xcs14 s14 0 cparasitic c=15f
xcs15 s15 0 cparasitic c=15f
xcck1g ck1g 0 cparasitic c=15f
* wire inside deser8 from its ck1g pin to the three clock cells, about 20 um
xcck1g_in ck1g 0 cparasitic c=3f

* release the reset between two ck1g edges
vrst rst_n 0 pwl(0 0 {tstart + 2.75 * ui} 0 {tstart + 2.75 * ui + 50p} {vdd})

xdut vdd 0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ck1g rst_n
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25
+ w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47 w48 w49
+ w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 w64 w65 w66 w67 w68 w69 w70 w71 w72 w73
+ w74 w75 w76 w77 w78 w79 w80 w81 w82 w83 w84 w85 w86 w87 w88 w89 w90 w91 w92 w93 w94 w95 w96 w97
+ w98 w99 w100 w101 w102 w103 w104 w105 w106 w107 w108 w109 w110 w111 w112 w113 w114 w115 w116
+ w117 w118 w119 w120 w121 w122 w123 w124 w125 w126 w127
+ ck250 ck125 deser8

* add wire estimates on the clock nets inside deser8
* 18 and 16 flip-flops on the first-rank nets, 48 on each shift net, 129 on ck250, in a block of
* about 80 um by 60 um
xwckr0 xdut.ckr0 0 cparasitic c=12f
xwckf0 xdut.ckf0 0 cparasitic c=12f
xwckr xdut.ckr 0 cparasitic c=30f
xwckf xdut.ckf 0 cparasitic c=30f
xwck250 ck250 0 cparasitic c=60f
* load the clock outputs with the logic's clock inputs
xlck250 ck250 0 cparasitic c=20f
xlck125 ck125 0 cparasitic c=20f

.control
save lane_ns ck1g ck250 ck125 rst_n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 xdut.ckr0 xdut.ckf0 xdut.ckr xdut.ckf
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47 w48 w49 w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 w64 w65 w66 w67 w68 w69 w70 w71 w72 w73 w74 w75 w76 w77 w78 w79 w80 w81 w82 w83 w84 w85 w86 w87 w88 w89 w90 w91 w92 w93 w94 w95 w96 w97 w98 w99 w100 w101 w102 w103 w104 w105 w106 w107 w108 w109 w110 w111 w112 w113 w114 w115 w116 w117 w118 w119 w120 w121 w122 w123 w124 w125 w126 w127
set filetype=ascii
* let the step grow to 25 ps between edges
tran 5p $&stop 0 25p
write deser.raw lane_ns ck1g ck250 ck125 rst_n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 xdut.ckr0 xdut.ckf0 xdut.ckr xdut.ckf
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47 w48 w49 w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 w64 w65 w66 w67 w68 w69 w70 w71 w72 w73 w74 w75 w76 w77 w78 w79 w80 w81 w82 w83 w84 w85 w86 w87 w88 w89 w90 w91 w92 w93 w94 w95 w96 w97 w98 w99 w100 w101 w102 w103 w104 w105 w106 w107 w108 w109 w110 w111 w112 w113 w114 w115 w116 w117 w118 w119 w120 w121 w122 w123 w124 w125 w126 w127
* report the CPU time of this ngspice process
shell python3 $ROOT/kerla/cputime.py ngspice
.endc
.end
