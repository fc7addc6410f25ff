* Continuous-time linear equalizer
.subckt ctle in_p in_n out_p out_n ibias vcc vss

* 184 ohm loads, 0.25 V drop at 1.4 mA keeps the outputs at collector level
xrload_p vcc out_p vss rppd w=2u l=1.15u
xrload_n vcc out_n vss rppd w=2u l=1.15u

* input pair, Nx=1 for the least pad load at 1.4 mA
xqin_p out_n in_p ptail vss npn13G2 Nx=1
xqin_n out_p in_n ntail vss npn13G2 Nx=1

* 250 ohm across the split tails for 0 dB at DC, zero near 3 GHz
xrdegen ptail ntail vss rppd w=1u l=0.7u
* 12 um square sets the boost at 8 GHz against the channel and pad loss
xcdegen ptail ntail cap_cmim w=12u l=12u

* bias reference, 0.24 V of emitter degeneration at 50 uA
xqref ibias ibias ref_emitter vss npn13G2 Nx=1
xrref ref_emitter vss vss rppd w=0.5u l=10u

* tail sources, 1.4 mA each over 108 ohm, Nx=2 to narrow the Vbe gap to the reference
xqtail_p ptail ibias tail_emitter_p vss npn13G2 Nx=2
xqtail_n ntail ibias tail_emitter_n vss npn13G2 Nx=2
xrtail_p tail_emitter_p vss vss rppd w=4u l=1.4u
xrtail_n tail_emitter_n vss vss rppd w=4u l=1.4u
.ends ctle
