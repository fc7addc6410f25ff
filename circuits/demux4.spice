* One-to-four demultiplexer

* CML latch, transparent while ck_p is high; sizes set per rate
.subckt demux4_latch d_p d_n ck_p ck_n q_p q_n nb vcc vss lcm=4.92u lload=2.32u wtrack=4u whold=4u wtail=6u
* common-mode drop near 0.4 V keeps every clock-pair drain below 1.6 V at ff_cold
xrcm vcc top vss rppd w=1u l={lcm}
* 0.2 V swing
xrlp top q_p vss rppd w=1u l={lload}
xrln top q_n vss rppd w=1u l={lload}

* track and regeneration pairs, smallest device
xqt1 q_n d_p track vss npn13G2 Nx=1
xqt2 q_p d_n track vss npn13G2 Nx=1
xqr1 q_n q_p hold vss npn13G2 Nx=1
xqr2 q_p q_n hold vss npn13G2 Nx=1

* clock pair sized for about 0.8 V of Vgs at the tail current
* A hold device wider than the track device moves the current's balance point above the clock
* crossing, so the latch opens late and closes early (see the 2 GHz stage below).
xmct track ck_p tail vss sg13_lv_nmos w={wtrack} l=0.13u ng=2
xmch hold ck_n tail vss sg13_lv_nmos w={whold} l=0.13u ng=2

* tail, 50 uA for each 1u of width
xmtail tail nb vss vss sg13_lv_nmos w={wtail} l=1u
.ends demux4_latch

* Single-level buffer with an optional series resistor under the pair
.subckt demux4_buffer in_p in_n out_p out_n nb vcc vss lcm=4.92u lload=2.32u lseries=1.29u wtail=6u
xrcm vcc top vss rppd w=1u l={lcm}
xrlp top out_p vss rppd w=1u l={lload}
xrln top out_n vss rppd w=1u l={lload}

* smallest device
xqp out_n in_p emit vss npn13G2 Nx=1
xqn out_p in_n emit vss npn13G2 Nx=1

* series resistor holds the tail drain below 1.5 V with the input at collector level
xrs emit buffer_tail vss rppd w=1u l={lseries}
* tail, 50 uA for each 1u of width
xmtail buffer_tail nb vss vss sg13_lv_nmos w={wtail} l=1u
.ends demux4_buffer

* One-to-two stage, both outputs change on ck rising
.subckt demux4_split in_p in_n ck_p ck_n late_p late_n early_p early_n nb vcc vss lcm=4.92u lload=2.32u wtrack=4u whold=4u wtail=6u
* late bit, flip-flop on ck rising
xa1 in_p in_n ck_n ck_p a1_p a1_n nb vcc vss demux4_latch lcm={lcm} lload={lload} wtrack={wtrack} whold={whold} wtail={wtail}
xa2 a1_p a1_n ck_p ck_n late_p late_n nb vcc vss demux4_latch lcm={lcm} lload={lload} wtrack={wtrack} whold={whold} wtail={wtail}

* early bit, sampled on ck falling and moved to ck rising
xb1 in_p in_n ck_p ck_n b1_p b1_n nb vcc vss demux4_latch lcm={lcm} lload={lload} wtrack={wtrack} whold={whold} wtail={wtail}
xb2 b1_p b1_n ck_n ck_p b2_p b2_n nb vcc vss demux4_latch lcm={lcm} lload={lload} wtrack={wtrack} whold={whold} wtail={wtail}
xb3 b2_p b2_n ck_p ck_n early_p early_n nb vcc vss demux4_latch lcm={lcm} lload={lload} wtrack={wtrack} whold={whold} wtail={wtail}
.ends demux4_split

.subckt demux4 in_p in_n ck4_p ck4_n ck2_p ck2_n o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n ibias vcc vss
* bias reference, 50 uA; long channel for mirror accuracy
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=1u

* input buffer, 0.3 mA, 0.2 V swing under a 0.4 V common-mode drop; 0.15 V across the series
* resistor keeps its tail drain below 1.5 V at ff_cold with the input 0.1 V under vcc
xin in_p in_n inb_p inb_n ibias vcc vss demux4_buffer lcm=4.92u lload=2.32u lseries=1.7u wtail=6u

* clock and data wiring estimates
xwck4p ck4_p vss cparasitic c=6f
xwck4n ck4_n vss cparasitic c=6f
xwck2p ck2_p vss cparasitic c=10f
xwck2n ck2_n vss cparasitic c=10f
xwinp inb_p vss cparasitic c=4f
xwinn inb_n vss cparasitic c=4f

* first stage at 4 GHz, 0.3 mA latches; 5u track devices keep the tails above 0.3 V at ss_cold
* With equal clock devices the early path's master opened before its slave had shut and
* passed a runt to sb in the lane at ss_hot; the 7u hold devices keep them apart.
xs4 inb_p inb_n ck4_p ck4_n sa_p sa_n sb_p sb_n ibias vcc vss demux4_split lcm=4.92u lload=2.32u wtrack=5u whold=7u wtail=6u

* second stage at 2 GHz, 0.16 mA latches
* ck2 crosses at about 3 mV/ps, so with equal clock devices a master that opens on data that
* arrived while it was shut passes it into its slave before the slave has closed. Track 2u
* against hold 4u moves each latch's balance point off the crossing toward its own hold side,
* so a master and its slave are never both half open.
xs2a sa_p sa_n ck2_p ck2_n ap_p ap_n aq_p aq_n ibias vcc vss demux4_split lcm=8.63u lload=4.18u wtrack=2u whold=4u wtail=3.2u
xs2b sb_p sb_n ck2_p ck2_n bp_p bp_n bq_p bq_n ibias vcc vss demux4_split lcm=8.63u lload=4.18u wtrack=2u whold=4u wtail=3.2u

* output buffers to collector level, 0.1 mA, 0.19 V swing under a 0.12 V drop
xo0 bq_p bq_n o0_p o0_n ibias vcc vss demux4_buffer lcm=4.4u lload=7.13u lseries=0.1u wtail=2u
xo1 aq_p aq_n o1_p o1_n ibias vcc vss demux4_buffer lcm=4.4u lload=7.13u lseries=0.1u wtail=2u
xo2 bp_p bp_n o2_p o2_n ibias vcc vss demux4_buffer lcm=4.4u lload=7.13u lseries=0.1u wtail=2u
xo3 ap_p ap_n o3_p o3_n ibias vcc vss demux4_buffer lcm=4.4u lload=7.13u lseries=0.1u wtail=2u
.ends demux4
