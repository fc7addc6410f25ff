* Phase interpolator

.subckt pi cki_p cki_n ckq_p ckq_n ckd_p ckd_n cke_p cke_n
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sdi sdq
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14 se15 sei seq
+ ibias vcc vdd vss

* bias reference
* 6 kohm lifts the ibias pin above 0.6 V at ff_cold
xrref ibias nbias vss rppd w=0.5u l=11.2u
* 50 uA at low overdrive, so the tails keep saturation at ss_cold
xmref nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2

* clock receivers
xrxi cki_p cki_n rxi_p rxi_n nbias vcc vss pi_rx
xrxq ckq_p ckq_n rxq_p rxq_n nbias vcc vss pi_rx

* receiver output wires, about 100 um to both interpolators
xwri_p rxi_p vss cparasitic c=15f
xwri_n rxi_n vss cparasitic c=15f
xwrq_p rxq_p vss cparasitic c=15f
xwrq_n rxq_n vss cparasitic c=15f

* data and edge interpolators
xdata rxi_p rxi_n rxq_p rxq_n ckd_p ckd_n
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sdi sdq
+ nbias vcc vdd vss pi_interp
xedge rxi_p rxi_n rxq_p rxq_n cke_p cke_n
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14 se15 sei seq
+ nbias vcc vdd vss pi_interp
.ends pi

* Clock receiver: lightly degenerated pair that drives the interpolating pairs
* with about 0.3 Vppd, enough to switch them fully. Its bandwidth comes from
* the loads and the pairs' bases alone, with no filter capacitor, so its edges
* stay short against the summing node's time constant at every corner. The
* common resistor sets the output common mode near vcc - 0.42 V, which keeps
* the steering switches below them within 1.6 V at ff_cold and on at ss_cold,
* and the collectors' small swing keeps the input devices out of saturation.
.subckt pi_rx in_p in_n out_p out_n nbias vcc vss
* 0.8 mA tail, 16 x the reference
xmtail tail nbias vss vss sg13_lv_nmos w=64u l=1u ng=32
* 0.4 square of rppd per emitter. Every receiver resistor is drawn at
* sixteen times the area of its first size, because their mismatch moved
* the receiver's crossings by several ps in a mismatch sample at tt.
xre1 e1 tail vss rppd w=8u l=3.2u
xre2 e2 tail vss rppd w=8u l=3.2u
* 250 ohm in each base bounds the junction current from a stiff clock source, which ran away
* thermally while the operating point was being found at ss_cold
xrb1 in_p b1 vss rppd w=4u l=2.8u
xrb2 in_n b2 vss rppd w=4u l=2.8u
* Four one-finger devices a side keep 0.8 mA well below the knee. The kit
* draws each device's area apart with 10 %, whatever its finger count, so
* separate devices match better than one of four fingers.
xq1a out_n b1 e1 vss npn13G2 Nx=1
xq1b out_n b1 e1 vss npn13G2 Nx=1
xq1c out_n b1 e1 vss npn13G2 Nx=1
xq1d out_n b1 e1 vss npn13G2 Nx=1
xq2a out_p b2 e2 vss npn13G2 Nx=1
xq2b out_p b2 e2 vss npn13G2 Nx=1
xq2c out_p b2 e2 vss npn13G2 Nx=1
xq2d out_p b2 e2 vss npn13G2 Nx=1
* 200 ohm loads, 0.16 V at most of the drop
xrl1 top out_p vss rppd w=8u l=5.08u
xrl2 top out_n vss rppd w=8u l=5.08u
* common resistor, 0.34 V of the drop at tt
xrtop vcc top vss rppd w=4u l=5.4u
.ends pi_rx

* Interpolator: I and Q pairs in both signs over their sign switches,
* sixteen steered unit cells and an output buffer
.subckt pi_interp ii_p ii_n iq_p iq_n out_p out_n
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq
+ nbias vcc vdd vss

* summing loads, 250 ohm and a 50 ohm common resistor
* The common drop stays small so that the buffer's emitters sit high
* enough to hold its Vce below 1.6 V at ff_cold. The loads are drawn at
* four times their first area for matching.
xrc1 top sum_p vss rppd w=4u l=3.3u
xrc2 top sum_n vss rppd w=4u l=3.3u
xrtop vcc top vss rppd w=8u l=1.27u

* Integrating summing node. About 130 fF across the loads sets a time
* constant estimated near 80 ps, so the summed square currents reach the
* buffer as near triangles, whose crossing moves in proportion to the
* weights. In an ideal model a change of 20 % in this time constant moves
* the curve by a few tenths of a ps.
xcs sum_p sum_n cap_cmim w=9.3u l=9.3u

* Pairs of both signs for I and Q. Four one-finger devices a side put the
* knee current at 9 mA, four times the most that a pair carries, so the
* pairs switch the same way at every corner, and as separate devices they
* halve the kit's area mismatch.
xqip1a sum_n ii_p eip vss npn13G2 Nx=1
xqip1b sum_n ii_p eip vss npn13G2 Nx=1
xqip1c sum_n ii_p eip vss npn13G2 Nx=1
xqip1d sum_n ii_p eip vss npn13G2 Nx=1
xqip2a sum_p ii_n eip vss npn13G2 Nx=1
xqip2b sum_p ii_n eip vss npn13G2 Nx=1
xqip2c sum_p ii_n eip vss npn13G2 Nx=1
xqip2d sum_p ii_n eip vss npn13G2 Nx=1
xqim1a sum_p ii_p eim vss npn13G2 Nx=1
xqim1b sum_p ii_p eim vss npn13G2 Nx=1
xqim1c sum_p ii_p eim vss npn13G2 Nx=1
xqim1d sum_p ii_p eim vss npn13G2 Nx=1
xqim2a sum_n ii_n eim vss npn13G2 Nx=1
xqim2b sum_n ii_n eim vss npn13G2 Nx=1
xqim2c sum_n ii_n eim vss npn13G2 Nx=1
xqim2d sum_n ii_n eim vss npn13G2 Nx=1
xqqp1a sum_n iq_p eqp vss npn13G2 Nx=1
xqqp1b sum_n iq_p eqp vss npn13G2 Nx=1
xqqp1c sum_n iq_p eqp vss npn13G2 Nx=1
xqqp1d sum_n iq_p eqp vss npn13G2 Nx=1
xqqp2a sum_p iq_n eqp vss npn13G2 Nx=1
xqqp2b sum_p iq_n eqp vss npn13G2 Nx=1
xqqp2c sum_p iq_n eqp vss npn13G2 Nx=1
xqqp2d sum_p iq_n eqp vss npn13G2 Nx=1
xqqm1a sum_p iq_p eqm vss npn13G2 Nx=1
xqqm1b sum_p iq_p eqm vss npn13G2 Nx=1
xqqm1c sum_p iq_p eqm vss npn13G2 Nx=1
xqqm1d sum_p iq_p eqm vss npn13G2 Nx=1
xqqm2a sum_n iq_n eqm vss npn13G2 Nx=1
xqqm2b sum_n iq_n eqm vss npn13G2 Nx=1
xqqm2c sum_n iq_n eqm vss npn13G2 Nx=1
xqqm2d sum_n iq_n eqm vss npn13G2 Nx=1

* Bleed about 150 uA at tt from every emitter node. It holds an idle pair's
* emitter down so that its open sign switch stays within 1.6 V, and it
* keeps an empty pair switching, so that the first cell to arrive counts
* like the others. The two signs of a pair bleed alike, so the bleeds
* cancel at the output. Resistors rather than mirrors, because a mirror on
* an HBT emitter node is where ngspice's first iteration goes to NaN.
xbip eip vss vss rhigh w=1u l=6.2u
xbim eim vss vss rhigh w=1u l=6.2u
xbqp eqp vss vss rhigh w=1u l=6.2u
xbqm eqm vss vss rhigh w=1u l=6.2u

* Sign switches, 2 mA in weak inversion, cut from 64 um to 40 um to take
* capacitance off the emitter nodes that a pair with few cells must pull
* at 16 GHz
xsip eip sib itail vss sg13_lv_nmos w=40u l=0.13u ng=5
xsim eim sit itail vss sg13_lv_nmos w=40u l=0.13u ng=5
xsqp eqp sqb qtail vss sg13_lv_nmos w=40u l=0.13u ng=5
xsqm eqm sqt qtail vss sg13_lv_nmos w=40u l=0.13u ng=5

* Half-size dummies on the opposite gate cancel the charge that a sign
* flip kicks into the idle emitter nodes, which the pair would otherwise
* pass to the output as a glitch of several ps.
xdip eip sit eip vss sg13_lv_nmos w=20u l=0.13u ng=3
xdim eim sib eim vss sg13_lv_nmos w=20u l=0.13u ng=3
xdqp eqp sqt eqp vss sg13_lv_nmos w=20u l=0.13u ng=3
xdqm eqm sqb eqm vss sg13_lv_nmos w=20u l=0.13u ng=3

* tail wires along the sixteen cells, about 70 um
xwit itail vss cparasitic c=10f
xwqt qtail vss cparasitic c=10f

* Keep-alive 50 uA, the reference's current, through the selected sign
* switch. Without it an empty pair's common node floats with no current
* through its switch, and the first cell after the boundary landed 2 ps
* off whenever no sign flip had come just before it. Its flip at each
* boundary is taken up by the width of cell 15.
xkai itail nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xkaq qtail nbias vss vss sg13_lv_nmos w=4u l=1u ng=2

* Sign drivers. Both gates of a sign pair move within the same few ps, so
* that the charge the turning-on switch and its dummy put into the emitter
* and tail nodes is taken out again by the other two devices. One driver
* behind the other left the nodes lifted toward 1.67 V.
xsdi si sib sit vdd vss pi_sign
xsdq sq sqb sqt vdd vss pi_sign

* Unit cells. Widths were fitted to the settled curves of tt, ss_hot,
* ss_cold and ff_cold together, for the least deviation from a line at the
* worst of the four. With switching pairs
* into an integrating node the weights are near linear. Cell 15 is cut,
* because the keep-alive's flip adds to its step, and cell 0 is widened,
* because the first cell on a pair that carries only its bleed counts for
* somewhat less.
xc0 s0 itail qtail nbias vdd vss pi_cell wc=12.15u nc=6
xc1 s1 itail qtail nbias vdd vss pi_cell wc=11.52u nc=6
xc2 s2 itail qtail nbias vdd vss pi_cell wc=9.71u nc=5
xc3 s3 itail qtail nbias vdd vss pi_cell wc=9.03u nc=5
xc4 s4 itail qtail nbias vdd vss pi_cell wc=11.35u nc=6
xc5 s5 itail qtail nbias vdd vss pi_cell wc=9.65u nc=5
xc6 s6 itail qtail nbias vdd vss pi_cell wc=10.10u nc=5
xc7 s7 itail qtail nbias vdd vss pi_cell wc=10.12u nc=5
xc8 s8 itail qtail nbias vdd vss pi_cell wc=9.92u nc=5
xc9 s9 itail qtail nbias vdd vss pi_cell wc=10.79u nc=5
xc10 s10 itail qtail nbias vdd vss pi_cell wc=10.01u nc=5
xc11 s11 itail qtail nbias vdd vss pi_cell wc=9.73u nc=5
xc12 s12 itail qtail nbias vdd vss pi_cell wc=10.11u nc=5
xc13 s13 itail qtail nbias vdd vss pi_cell wc=10.58u nc=5
xc14 s14 itail qtail nbias vdd vss pi_cell wc=12.41u nc=6
xc15 s15 itail qtail nbias vdd vss pi_cell wc=3.20u nc=2

* output buffer
* 1.5 mA tail, 30 x the reference
xmbtail btail nbias vss vss sg13_lv_nmos w=120u l=1u ng=60
* 100 ohm keeps the tail below 1.6 V at ff_cold
xrbe be btail vss rppd w=4u l=1.27u
* four fingers a side in separate devices, which match better than one
xqb1a out_n sum_p be vss npn13G2 Nx=1
xqb1b out_n sum_p be vss npn13G2 Nx=1
xqb1c out_n sum_p be vss npn13G2 Nx=1
xqb1d out_n sum_p be vss npn13G2 Nx=1
xqb2a out_p sum_n be vss npn13G2 Nx=1
xqb2b out_p sum_n be vss npn13G2 Nx=1
xqb2c out_p sum_n be vss npn13G2 Nx=1
xqb2d out_p sum_n be vss npn13G2 Nx=1
* 250 ohm loads, 750 mVppd when fully switched, at four times their first area
xrb1 vcc out_p vss rppd w=4u l=3.3u
xrb2 vcc out_n vss rppd w=4u l=3.3u
.ends pi_interp

* Unit cell: mirrored tail steered to the I or Q common node
.subckt pi_cell s itail qtail nbias vdd vss wc=10u nc=5
* 10u is 125 uA, 2.5 x the reference, in fingers near 2u like the reference
xmtail tail nbias vss vss sg13_lv_nmos w={wc} l=1u ng={nc}
* switches sized for a small drop at ss_cold
xswi itail sb tail vss sg13_lv_nmos w=12u l=0.13u ng=3
xswq qtail sq tail vss sg13_lv_nmos w=12u l=0.13u ng=3
* About 50 fF holds the tail while its current moves between the switches.
* Without it the widest cell's tail fell to 0.28 V at ss_cold.
xct tail vss cap_cmim w=5.8u l=5.8u

* Gate drivers rise fast and fall slowly, so the switch turning on
* conducts before the other lets go. A gap would starve the tail and pull
* it below 0.3 V. Both gates see one inverter and one predriver stage,
* because an extra stage on one side outlasted the slow fall at ss_cold.
xpass s sd vdd vss pi_pass
xinv sd sb vdd vss pi_gate
xbuf s s1 vdd vss pi_inv
xbufq s1 sq vdd vss pi_gate
.ends pi_cell

* Always-on transmission gate, about one pi_inv delay into a pi_gate
.subckt pi_pass a y vdd vss
xmn a vdd y vss sg13_lv_nmos w=0.5u l=0.13u
xmp a vss y vdd sg13_lv_pmos w=1u l=0.13u
.ends pi_pass

* plain inverter, one gate load
.subckt pi_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pi_inv

* Switch gate driver, 15 fF load
.subckt pi_gate a y vdd vss
* rises in about 15 ps
xmp y a vdd vdd sg13_lv_pmos w=3u l=0.13u
* falls in about 90 ps
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pi_gate

* Sign gates with matched edges. The true gate goes through an inverter
* and the inverted gate through an always-on transmission gate of about the
* same delay, and a weak cross-coupled pair pulls the two crossings
* together ahead of the drivers.
.subckt pi_sign a yb yt vdd vss
xpre a an vdd vss pi_pre
* about one predriver delay
xtgn a vdd ad vss sg13_lv_nmos w=1u l=0.13u
xtgp a vss ad vdd sg13_lv_pmos w=2u l=0.13u
xlat1 an ad vdd vss pi_inv
xlat2 ad an vdd vss pi_inv
xdrb ad yb vdd vss pi_driver
xdrt an yt vdd vss pi_driver
.ends pi_sign

* Predriver, 30 fF load
.subckt pi_pre a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends pi_pre

* Sign switch driver, 100 fF load
.subckt pi_driver a y vdd vss
* edges near 50 ps, strong enough that the switch overlap cannot lift it past vdd
xmp y a vdd vdd sg13_lv_pmos w=8u l=0.13u
xmn y a vss vss sg13_lv_nmos w=4u l=0.13u
.ends pi_driver
