* Clock divider, 4, 2 and 1 GHz

* CML latch, transparent while ck_p is high; sizes set per rate
.subckt clkdiv_latch d_p d_n ck_p ck_n q_p q_n nb vcc vss lcm=4.92u lload=2.32u wclock=4u whold=4u wtail=6u
* common-mode drop near 0.38 V keeps every clock-pair drain below 1.6 V at ff_cold
xrcm vcc top vss rppd w=1u l={lcm}
* 0.2 V swing
xrlp top q_p vss rppd w=1u l={lload}
xrln top q_n vss rppd w=1u l={lload}

* track and regeneration pairs, smallest device
xqt1 q_n d_p track vss npn13G2 Nx=1
xqt2 q_p d_n track vss npn13G2 Nx=1
xqr1 q_n q_p hold vss npn13G2 Nx=1
xqr2 q_p q_n hold vss npn13G2 Nx=1

* clock pair, wide enough for 0.3 V of tail at the ss_cold clock crossing; a hold device
* wider than the track device opens the latch late and closes it early
xmct track ck_p tail vss sg13_lv_nmos w={wclock} l=0.13u ng=2
xmch hold ck_n tail vss sg13_lv_nmos w={whold} l=0.13u ng=2

* tail, 50 uA for each 1u of width
xmtail tail nb vss vss sg13_lv_nmos w={wtail} l=1u
.ends clkdiv_latch

* Divide by two, output toggles on ck falling
.subckt clkdiv_div ck_p ck_n q_p q_n nb vcc vss lcm=4.92u lload=2.32u wclock=4u whold=4u wtail=6u
xmaster q_n q_p ck_p ck_n m_p m_n nb vcc vss clkdiv_latch lcm={lcm} lload={lload} wclock={wclock} whold={whold} wtail={wtail}
xslave m_p m_n ck_n ck_p q_p q_n nb vcc vss clkdiv_latch lcm={lcm} lload={lload} wclock={wclock} whold={whold} wtail={wtail}
.ends clkdiv_div

* Single-level amplifier; lcm sets the common-mode drop, lseries the tail drain drop
.subckt clkdiv_amp in_p in_n out_p out_n nb vcc vss lcm=0.1u lload=2.53u lseries=0.66u wtail=10u
xrcm vcc top vss rppd w=1u l={lcm}
xrlp top out_p vss rppd w=1u l={lload}
xrln top out_n vss rppd w=1u l={lload}

* smallest device
xqp out_n in_p emit vss npn13G2 Nx=1
xqn out_p in_n emit vss npn13G2 Nx=1

xrs emit amp_tail vss rppd w=1u l={lseries}
* tail, 50 uA for each 1u of width
xmtail amp_tail nb vss vss sg13_lv_nmos w={wtail} l=1u
.ends clkdiv_amp

* Follower level shifter onto clock-pair gates, about 0.15 V below one Vbe
* The sinks are resistors, because an sg13_lv sink with its drain on the gate net saw up to
* 1.59 V at ff_cold, past the 1.5 V of the LV MOS model card. The shift and sink resistors
* divide the swing by about 0.92, which the amplifier loads make up.
.subckt clkdiv_shift in_p in_n g_p g_n vcc vss lshift=0.7u lsink=7u
* followers, smallest device
xqfp vcc in_p f_p vss npn13G2 Nx=1
xqfn vcc in_n f_n vss npn13G2 Nx=1
xrsp f_p g_p vss rppd w=1u l={lshift}
xrsn f_n g_n vss rppd w=1u l={lshift}
* sinks, about 260 ohm for each 1u of length; 7u carries 0.7 mA from a 1.33 V gate net at tt
xrkp g_p vss vss rppd w=1u l={lsink}
xrkn g_n vss vss rppd w=1u l={lsink}
.ends clkdiv_shift

.subckt clkdiv ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ibias vcc vss
* bias reference, 50 uA; long channel for mirror accuracy
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=1u

* CKD input, 0.4 mA amplifier and 0.35 mA followers
* 0.2 V across the series resistor keeps the tail drain below 1.6 V for an input up to vcc
xckamp ckd_p ckd_n ckc_p ckc_n ibias vcc vss clkdiv_amp lcm=0.1u lload=2.95u lseries=1.67u wtail=8u
* 0.1 V shift, small for the same gate window as ck4
xckshift ckc_p ckc_n ckg_p ckg_n vcc vss clkdiv_shift lshift=1.0u lsink=14.5u

* divide to 4 GHz on CKD rising, 0.5 mA latches
* The clock pins are crossed so that this stage toggles on CKD rising. The latch bank outputs
* change about 45 ps after CKD rising at the demultiplexer latches, and ck4 arrives about
* 100 ps after its CKD edge, so it lands near the middle of each 125 ps bit.
* 16u clock pair keeps the tail above 0.3 V at ss_cold
xdiv4 ckg_n ckg_p d4_p d4_n ibias vcc vss clkdiv_div lcm=2.69u lload=1.29u wclock=16u whold=16u wtail=10u

* ck4 onto the demultiplexer gates
* two amplifiers (0.2 and 0.3 mA); the first adds about 20 ps to centre ck4 on the bits
xamp4a d4_p d4_n a4a_p a4a_n ibias vcc vss clkdiv_amp lcm=0.1u lload=6.74u lseries=0.1u wtail=4u
* 0.27 V across the series resistor keeps the tail drain below 1.5 V with its input at vcc
xamp4 a4a_p a4a_n a4_p a4_n ibias vcc vss clkdiv_amp lcm=0.1u lload=3.9u lseries=3.2u wtail=6u
* 0.7 mA followers, as much as the mirrored sinks that they replace
* The Vbe of the followers rises about 0.13 V at -40 C, so the shift resistor is kept small and
* the swing trimmed to fit the gates between 0.3 V of tail at ss_cold and 1.6 V at ff_cold.
xshift4 a4_p a4_n ck4_p ck4_n vcc vss clkdiv_shift lshift=0.35u lsink=7u

* divide to 2 GHz on ck4 falling, 0.3 mA latches
xdiv2 ck4_p ck4_n d2_p d2_n ibias vcc vss clkdiv_div lcm=4.92u lload=2.32u wclock=8u whold=8u wtail=6u

* ck2 onto the demultiplexer gates, 0.2 mA amplifier and 0.47 mA followers
xamp2 d2_p d2_n a2_p a2_n ibias vcc vss clkdiv_amp lcm=0.1u lload=6.1u lseries=0.1u wtail=4u
xshift2 a2_p a2_n ck2_p ck2_n vcc vss clkdiv_shift lshift=0.85u lsink=10.7u

* divide to 1 GHz on ck2 falling, 0.2 mA latches
* ck2 crosses at about 2.5 mV/ps, and with equal clock devices both latches stay half open long
* enough for the pair to oscillate near 3 GHz at ff_hot_low. Track 4u against hold 8u keeps
* the master and the slave from being open together.
xdiv1 ck2_p ck2_n d1_p d1_n ibias vcc vss clkdiv_div lcm=7.52u lload=3.62u wclock=4u whold=8u wtail=4u

* ck1 at collector level, 0.15 mA, 0.19 V swing under a 0.12 V drop
xamp1 d1_p d1_n ck1_p ck1_n ibias vcc vss clkdiv_amp lcm=2.84u lload=4.67u lseries=0.1u wtail=3u

* clock wiring estimates
xwckgp ckg_p vss cparasitic c=5f
xwckgn ckg_n vss cparasitic c=5f
xwck4p ck4_p vss cparasitic c=20f
xwck4n ck4_n vss cparasitic c=20f
xwck2p ck2_p vss cparasitic c=30f
xwck2n ck2_n vss cparasitic c=30f
.ends clkdiv
