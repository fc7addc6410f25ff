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

* data and edge interpolators
xdata rxi_p rxi_n rxq_p rxq_n ckd_p ckd_n
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sdi sdq
+ nbias vcc vdd vss pi_interp
xedge rxi_p rxi_n rxq_p rxq_n cke_p cke_n
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14 se15 sei seq
+ nbias vcc vdd vss pi_interp
.ends pi

* Clock receiver: degenerated pair with a low-pass load, which takes the
* bench clock's edges down toward a sinusoid. The common resistor sets the
* output common mode near vcc - 0.6 V, which keeps the steering switches
* below them within 1.6 V at ff_cold and on at ss_cold.
.subckt pi_rx in_p in_n out_p out_n nbias vcc vss
* 0.8 mA tail, 16 x the reference
xmtail tail nbias vss vss sg13_lv_nmos w=64u l=1u ng=32
* 500 ohm per emitter linearises 250 mV peak input
xre1 e1 tail vss rppd w=1u l=1.65u
xre2 e2 tail vss rppd w=1u l=1.65u
* one finger at 0.5 mA each
* 250 ohm in each base bounds the junction current from a stiff clock source, which ran away
* thermally while the operating point was being found at ss_cold
xrb1 in_p b1 vss rppd w=1u l=0.7u
xrb2 in_n b2 vss rppd w=1u l=0.7u
xq1 out_n b1 e1 vss npn13G2 Nx=1
xq2 out_p b2 e2 vss npn13G2 Nx=1
* 200 ohm loads, 0.1 V each of the 0.6 V drop
xrl1 top out_p vss rppd w=2u l=1.27u
xrl2 top out_n vss rppd w=2u l=1.27u
* 500 ohm common resistor, 0.5 V of the drop
xrtop vcc top vss rppd w=1u l=1.65u
* 50 fF across the outputs, differential pole near 8 GHz with the loads
xcf out_p out_n cap_cmim w=5.8u l=5.8u
.ends pi_rx

* Interpolator: I and Q pairs in both signs over their sign switches,
* sixteen steered unit cells and an output buffer
.subckt pi_interp ii_p ii_n iq_p iq_n out_p out_n
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 si sq
+ nbias vcc vdd vss

* summing loads, 250 ohm and a 50 ohm common resistor
* The common drop stays small so that the buffer's emitters sit high
* enough to hold its Vce below 1.6 V at ff_cold.
xrc1 top sum_p vss rppd w=2u l=1.65u
xrc2 top sum_n vss rppd w=2u l=1.65u
xrtop vcc top vss rppd w=8u l=1.27u

* pairs of both signs for I and Q, one finger each for up to 2 mA
xqip1 sum_n ii_p eip vss npn13G2 Nx=1
xqip2 sum_p ii_n eip vss npn13G2 Nx=1
xqim1 sum_p ii_p eim vss npn13G2 Nx=1
xqim2 sum_n ii_n eim vss npn13G2 Nx=1
xqqp1 sum_n iq_p eqp vss npn13G2 Nx=1
xqqp2 sum_p iq_n eqp vss npn13G2 Nx=1
xqqm1 sum_p iq_p eqm vss npn13G2 Nx=1
xqqm2 sum_n iq_n eqm vss npn13G2 Nx=1

* Bleed 10 uA from every emitter node. It holds an idle pair's emitter
* down so that its open sign switch stays within 1.6 V, and the two signs
* of a pair bleed alike, so the bleeds cancel at the output.
xbip eip vss vss rhigh w=0.5u l=36u
xbim eim vss vss rhigh w=0.5u l=36u
xbqp eqp vss vss rhigh w=0.5u l=36u
xbqm eqm vss vss rhigh w=0.5u l=36u

* sign switches, 2 mA in weak inversion, no wider because itail and
* qtail must settle within a clock period when the first cell arrives
xsip eip sib itail vss sg13_lv_nmos w=64u l=0.13u ng=8
xsim eim sit itail vss sg13_lv_nmos w=64u l=0.13u ng=8
xsqp eqp sqb qtail vss sg13_lv_nmos w=64u l=0.13u ng=8
xsqm eqm sqt qtail vss sg13_lv_nmos w=64u l=0.13u ng=8

* Half-size dummies on the opposite gate cancel the charge that a sign
* flip kicks into the idle emitter nodes, which the pair would otherwise
* pass to the output as a glitch of several ps.
xdip eip sit eip vss sg13_lv_nmos w=32u l=0.13u ng=4
xdim eim sib eim vss sg13_lv_nmos w=32u l=0.13u ng=4
xdqp eqp sqt eqp vss sg13_lv_nmos w=32u l=0.13u ng=4
xdqm eqm sqb eqm vss sg13_lv_nmos w=32u l=0.13u ng=4

* Keep-alive 25 uA, half the reference, through the selected sign switch.
* An empty pair's common node would float up and take hundreds of ps to
* come back when its first cell arrives. A sign flip moves only this
* current, about 0.5 ps of phase.
xkai itail nbias vss vss sg13_lv_nmos w=2u l=1u
xkaq qtail nbias vss vss sg13_lv_nmos w=2u l=1u

* Sign drivers. Both gates of a sign pair move within the same few ps, so
* that the charge the turning-on switch and its dummy put into the emitter
* and tail nodes is taken out again by the other two devices. One driver
* behind the other left the nodes lifted toward 1.67 V.
xsdi si sib sit vdd vss pi_sign
xsdq sq sqb sqt vdd vss pi_sign

* Unit cells. Widths were fitted to the simulated phase curve at tt so
* that every code moves one sixty-fourth of the period. The I and Q
* signals at the pairs are nearer triangles than sines, so the first cell
* of a quadrant is the smallest and the middle ones the largest. The sign
* of a pair flips as soon as its last cell leaves, so the keep-alive's move
* adds to the last cell's step, and a pair with only tens of uA follows the
* clock weakly, which makes the first cell count for less. Cell 15 is cut
* and cell 0 widened to match.
xc0 s0 itail qtail nbias vdd vss pi_cell wc=5.00u nc=3
xc1 s1 itail qtail nbias vdd vss pi_cell wc=8.00u nc=4
xc2 s2 itail qtail nbias vdd vss pi_cell wc=7.94u nc=4
xc3 s3 itail qtail nbias vdd vss pi_cell wc=8.17u nc=4
xc4 s4 itail qtail nbias vdd vss pi_cell wc=8.50u nc=4
xc5 s5 itail qtail nbias vdd vss pi_cell wc=8.97u nc=4
xc6 s6 itail qtail nbias vdd vss pi_cell wc=9.75u nc=5
xc7 s7 itail qtail nbias vdd vss pi_cell wc=10.95u nc=5
xc8 s8 itail qtail nbias vdd vss pi_cell wc=12.08u nc=6
xc9 s9 itail qtail nbias vdd vss pi_cell wc=12.94u nc=6
xc10 s10 itail qtail nbias vdd vss pi_cell wc=13.28u nc=7
xc11 s11 itail qtail nbias vdd vss pi_cell wc=13.05u nc=7
xc12 s12 itail qtail nbias vdd vss pi_cell wc=12.34u nc=6
xc13 s13 itail qtail nbias vdd vss pi_cell wc=11.34u nc=6
xc14 s14 itail qtail nbias vdd vss pi_cell wc=10.07u nc=5
xc15 s15 itail qtail nbias vdd vss pi_cell wc=8.00u nc=4

* output buffer
* 1.5 mA tail, 30 x the reference
xmbtail btail nbias vss vss sg13_lv_nmos w=120u l=1u ng=60
* 100 ohm keeps the tail below 1.6 V at ff_cold
xrbe be btail vss rppd w=4u l=1.27u
xqb1 out_n sum_p be vss npn13G2 Nx=1
xqb2 out_p sum_n be vss npn13G2 Nx=1
* 250 ohm loads, 750 mVppd when fully switched
xrb1 vcc out_p vss rppd w=2u l=1.65u
xrb2 vcc out_n vss rppd w=2u l=1.65u
.ends pi_interp

* Unit cell: mirrored tail steered to the I or Q common node
.subckt pi_cell s itail qtail nbias vdd vss wc=10u nc=5
* 10u is 125 uA, 2.5 x the reference, in fingers near 2u like the reference
xmtail tail nbias vss vss sg13_lv_nmos w={wc} l=1u ng={nc}
* switches sized for 0.05 V at ss_cold
xswi itail sb tail vss sg13_lv_nmos w=12u l=0.13u ng=3
xswq qtail sq tail vss sg13_lv_nmos w=12u l=0.13u ng=3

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
