* Limiting amplifier
.subckt limamp in_p in_n out_p out_n ibias vcc vss

* 250 ohm first-stage loads, 0.13 V common-mode drop keeps the second tail above 0.3 V at ss_cold
xrload1_p vcc stage1_p vss rppd w=2u l=1.65u
xrload1_n vcc stage1_n vss rppd w=2u l=1.65u

* first pair, Nx=2 halves the 28 ohm emitter resistance of Nx=1
xqin1_p stage1_n in_p tail1 vss npn13G2 Nx=2
xqin1_n stage1_p in_n tail1 vss npn13G2 Nx=2

* followers, 0.48 mA from 3.2 kohm pull-downs
xqfollow_p vcc stage1_p follow_p vss npn13G2 Nx=1
xqfollow_n vcc stage1_n follow_n vss npn13G2 Nx=1
xrfollow_p follow_p vss vss rppd w=1u l=12u
xrfollow_n follow_n vss vss rppd w=1u l=12u

* 140 ohm output loads, 0.58 Vppd at 2.1 mA into the latch bank
xrload2_p vcc out_p vss rppd w=3u l=1.35u
xrload2_n vcc out_n vss rppd w=3u l=1.35u

* cascodes on a shared base just below vcc hold the follower-driven pair under 1.6 V Vce at ff_cold
* The base resistor bounds the current of a forward-biased base junction, which on a bare rail
* ran away thermally while the operating point was being found. Differential base currents
* cancel on the shared node, so it needs no bypass. The drop is a few mV.
xrcb vcc cascode_base vss rppd w=1u l=3.8u
xqcascode_p out_n cascode_base cascode_n vss npn13G2 Nx=1
xqcascode_n out_p cascode_base cascode_p vss npn13G2 Nx=1

* second pair, Nx=2 for gain at 2.1 mA
xqin2_p cascode_n follow_p tail2 vss npn13G2 Nx=2
xqin2_n cascode_p follow_n tail2 vss npn13G2 Nx=2

* bias reference, 0.2 V of emitter degeneration at 50 uA
xqref ibias ibias ref_emitter vss npn13G2 Nx=1
xrref ref_emitter vss vss rppd w=0.5u l=8u

* first tail, 1.0 mA over 113 ohm
xqtail1 tail1 ibias tail1_emitter vss npn13G2 Nx=2
xrtail1 tail1_emitter vss vss rppd w=2u l=0.6u

* second tail, 2.1 mA over 55 ohm, Nx=4 for a low Vbe at ss_cold
xqtail2 tail2 ibias tail2_emitter vss npn13G2 Nx=4
xrtail2 tail2_emitter vss vss rppd w=4u l=0.58u
.ends limamp
