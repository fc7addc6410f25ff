* Half-rate latch bank

* CML latch, transparent while ck_p is high
.subckt latch_bank_latch d_p d_n ck_p ck_n q_p q_n nb vcc vss
* 0.36 V common-mode drop keeps every clock-pair drain below 1.6 V at ff_cold
xrcm vcc top vss rppd w=1u l=2.06u
* 0.18 V swing at 0.6 mA
xrlp top q_p vss rppd w=1u l=0.9u
xrln top q_n vss rppd w=1u l=0.9u

* track pair, smallest device for speed at 0.6 mA
xqt1 q_n d_p track vss npn13G2 Nx=1
xqt2 q_p d_n track vss npn13G2 Nx=1

* regeneration pair, same size as the track pair
xqr1 q_n q_p hold vss npn13G2 Nx=1
xqr2 q_p q_n hold vss npn13G2 Nx=1

* clock pair, wide for a low Vgs so the tail stays above 0.3 V at ss_cold
xmct track ck_p tail vss sg13_lv_nmos w=10u l=0.13u ng=4
xmch hold ck_n tail vss sg13_lv_nmos w=10u l=0.13u ng=4

* 0.6 mA tail, 12 times the 1u reference diode
xmtail tail nb vss vss sg13_lv_nmos w=12u l=1u ng=6
.ends latch_bank_latch

* Clock amplifier at collector level
.subckt latch_bank_ckamp in_p in_n out_p out_n nb vcc vss
* 0.36 V swing at 0.8 mA, loads straight to vcc
xrlp vcc out_n vss rppd w=1u l=1.48u
xrln vcc out_p vss rppd w=1u l=1.48u

* input pair, smallest device at 0.8 mA
xqp out_n in_p emit vss npn13G2 Nx=1
xqn out_p in_n emit vss npn13G2 Nx=1

* series resistor drops the tail drain 0.2 V below the emitters, for an input up to vcc
xrs emit amp_tail vss rppd w=1u l=0.7u
* 0.8 mA tail
xmtail amp_tail nb vss vss sg13_lv_nmos w=16u l=1u ng=8
.ends latch_bank_ckamp

* Follower level shifter onto four clock-pair gates
.subckt latch_bank_shift in_p in_n g_p g_n nb vcc vss
* followers, smallest device at 0.6 mA
xqfp vcc in_p f_p vss npn13G2 Nx=1
xqfn vcc in_n f_n vss npn13G2 Nx=1

* 0.15 V level shift at 0.6 mA
xrsp f_p g_p vss rppd w=1u l=0.7u
xrsn f_n g_n vss rppd w=1u l=0.7u

* drop the sink drains about 0.15 V below the gate level
* The gates reach about 1.56 V at ff_cold, above the 1.5 V drain-source maximum of the LV MOS
* model card, and a resistor moves the sink drain without moving the clock.
xrkp g_p sink_p vss rppd w=1u l=0.8u
xrkn g_n sink_n vss rppd w=1u l=0.8u

* 0.6 mA sinks
xmsp sink_p nb vss vss sg13_lv_nmos w=12u l=1u ng=6
xmsn sink_n nb vss vss sg13_lv_nmos w=12u l=1u ng=6
.ends latch_bank_shift

* Dummy clock pair, the load of one latch's clock pair on the dummy shifter
* Drain, source and bulk go to vss to draw no current, because four running pairs would add
* 2.4 mA to a bank held under 18 mA in the lane. The gates then stay inverted over the whole
* swing and load the shifter slightly more than a switching pair does.
.subckt latch_bank_dummy g_p g_n vss
xmdt vss g_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xmdh vss g_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends latch_bank_dummy

* Output buffer to collector level
.subckt latch_bank_outbuf in_p in_n out_p out_n nb vcc vss
* 0.12 V common-mode drop and 0.19 V swing at 0.45 mA
xrcm vcc top vss rppd w=1u l=0.77u
xrlp top out_p vss rppd w=1u l=1.37u
xrln top out_n vss rppd w=1u l=1.37u

* single-level pair, smallest device at 0.45 mA
xqp out_n in_p tail vss npn13G2 Nx=1
xqn out_p in_n tail vss npn13G2 Nx=1

* 0.45 mA tail
xmtail tail nb vss vss sg13_lv_nmos w=9u l=1u ng=3
.ends latch_bank_outbuf

.subckt latch_bank d_p d_n ckd_p ckd_n cke_p cke_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ibias vcc vss
* bias reference, 50 uA; long channel for mirror accuracy, pin near 0.8 V
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=1u

* data buffer, isolates the limiter from four samplers
* 0.2 V swing at 1.2 mA under a 0.3 V common-mode drop
xrdcm vcc dtop vss rppd w=1u l=0.7u
* 2 um wide loads, as the kit's rppd is drawn no shorter than 0.5 um; about 168 ohm each
xrdlp dtop sampler_n vss rppd w=2u l=1.03u
xrdln dtop sampler_p vss rppd w=2u l=1.03u
* input pair, smallest device at 1.2 mA
xqdp sampler_n d_p demit vss npn13G2 Nx=1
xqdn sampler_p d_n demit vss npn13G2 Nx=1
* series resistor keeps the tail drain under 1.6 V with the input at vcc
* 2 um wide for the same reason, 158 ohm; the drop also keeps the tail under the 1.5 V
* drain-source maximum at ff_cold, where the kit's rppd runs 8 % low
xrds demit data_tail vss rppd w=2u l=0.95u
* 1.2 mA tail
xmdtail data_tail ibias vss vss sg13_lv_nmos w=24u l=1u ng=12
* sampler_p and sampler_n carry labels in the layout, because the lane bench reads its eye on them

* clock buffers
xckdamp ckd_p ckd_n ckdc_p ckdc_n ibias vcc vss latch_bank_ckamp
xckeamp cke_p cke_n ckec_p ckec_n ibias vcc vss latch_bank_ckamp

* level shifters: samplers on sd and se, retimers on rt
xshda ckdc_p ckdc_n sd_p sd_n ibias vcc vss latch_bank_shift
xshdb ckdc_p ckdc_n rt_p rt_n ibias vcc vss latch_bank_shift
xshea ckec_p ckec_n se_p se_n ibias vcc vss latch_bank_shift
* dummy shifter: the CKE amplifier then carries two shifters as the CKD amplifier does, because
* with one the edge samplers sampled 2.5 ps ahead of the data samplers at tt (1.1 ps with it)
xsheb ckec_p ckec_n sx_p sx_n ibias vcc vss latch_bank_shift
* four dummy clock pairs on the dummy shifter, as the retimers load rt
xsx0 sx_p sx_n vss latch_bank_dummy
xsx1 sx_p sx_n vss latch_bank_dummy
xsx2 sx_p sx_n vss latch_bank_dummy
xsx3 sx_p sx_n vss latch_bank_dummy

* D0 flip-flop on CKD rising
xd0m sampler_p sampler_n sd_n sd_p d0m_p d0m_n ibias vcc vss latch_bank_latch
xd0s d0m_p d0m_n sd_p sd_n q0l_p q0l_n ibias vcc vss latch_bank_latch

* E0 sampled on CKE rising, then moved onto CKD rising
xe0m sampler_p sampler_n se_n se_p e0m_p e0m_n ibias vcc vss latch_bank_latch
xe0s e0m_p e0m_n se_p se_n e0s_p e0s_n ibias vcc vss latch_bank_latch
xe0r1 e0s_p e0s_n rt_n rt_p e0r_p e0r_n ibias vcc vss latch_bank_latch
xe0r2 e0r_p e0r_n rt_p rt_n q1l_p q1l_n ibias vcc vss latch_bank_latch

* D1 sampled on CKD falling, then moved onto CKD rising
xd1m sampler_p sampler_n sd_p sd_n d1m_p d1m_n ibias vcc vss latch_bank_latch
xd1s d1m_p d1m_n sd_n sd_p d1s_p d1s_n ibias vcc vss latch_bank_latch
xd1r d1s_p d1s_n rt_p rt_n q2l_p q2l_n ibias vcc vss latch_bank_latch

* E1 sampled on CKE falling, then moved onto CKD rising
xe1m sampler_p sampler_n se_p se_n e1m_p e1m_n ibias vcc vss latch_bank_latch
xe1s e1m_p e1m_n se_n se_p e1s_p e1s_n ibias vcc vss latch_bank_latch
xe1r e1s_p e1s_n rt_p rt_n q3l_p q3l_n ibias vcc vss latch_bank_latch

* output buffers
xob0 q0l_p q0l_n q0_p q0_n ibias vcc vss latch_bank_outbuf
xob1 q1l_p q1l_n q1_p q1_n ibias vcc vss latch_bank_outbuf
xob2 q2l_p q2l_n q2_p q2_n ibias vcc vss latch_bank_outbuf
xob3 q3l_p q3l_n q3_p q3_n ibias vcc vss latch_bank_outbuf
.ends latch_bank
