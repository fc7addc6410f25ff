* Bias current mirrors

.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vss

* sink the reference in stacked nMOS diodes
* twice the mirror width, so 100 uA runs at the density of the 50 uA leg
xmnd1 ngate ngate vss vss sg13_lv_nmos w=10u l=1u ng=2
xmnd2 iref iref ngate vss sg13_lv_nmos w=10u l=1u ng=2

* mirror 50 uA into the pMOS reference leg
* cascode holds the mirror drain at the diode voltage for an exact 2:1
xmn1 nx ngate vss vss sg13_lv_nmos w=5u l=1u
xmn2 pcas iref nx vss sg13_lv_nmos w=5u l=1u

* bias the pMOS leg as a low-voltage cascode
* 10 um at 1 um long keeps Vsg near 0.6 V, leaving room for the cascode at ss_cold
* 4 kohm of source degeneration in the leg and in every output bounds what an output can pass
* while the reference is not yet up, as in the gmin steps of an operating point
xrsr vcc sr vss rppd w=0.5u l=7.7u
xmpr1 pa pgate sr sr sg13_lv_pmos w=10u l=1u ng=2
* each cascode bulk sits on its own source to keep body-drain under 1.6 V
xmpr2 pgate pcas pa pa sg13_lv_pmos w=10u l=1u ng=2
* 50 uA through 14.6 k puts 0.65 to 0.8 V across each mirror device
xrref pgate pcas vss rppd w=0.5u l=28u

* copy the reference leg once for each output
* same devices and degeneration as the leg, so each output carries its 50 uA
xrs0 vcc s0 vss rppd w=0.5u l=7.7u
xmo0a px0 pgate s0 s0 sg13_lv_pmos w=10u l=1u ng=2
xmo0b ib0 pcas px0 px0 sg13_lv_pmos w=10u l=1u ng=2
xrs1 vcc s1 vss rppd w=0.5u l=7.7u
xmo1a px1 pgate s1 s1 sg13_lv_pmos w=10u l=1u ng=2
xmo1b ib1 pcas px1 px1 sg13_lv_pmos w=10u l=1u ng=2
xrs2 vcc s2 vss rppd w=0.5u l=7.7u
xmo2a px2 pgate s2 s2 sg13_lv_pmos w=10u l=1u ng=2
xmo2b ib2 pcas px2 px2 sg13_lv_pmos w=10u l=1u ng=2
xrs3 vcc s3 vss rppd w=0.5u l=7.7u
xmo3a px3 pgate s3 s3 sg13_lv_pmos w=10u l=1u ng=2
xmo3b ib3 pcas px3 px3 sg13_lv_pmos w=10u l=1u ng=2
xrs4 vcc s4 vss rppd w=0.5u l=7.7u
xmo4a px4 pgate s4 s4 sg13_lv_pmos w=10u l=1u ng=2
xmo4b ib4 pcas px4 px4 sg13_lv_pmos w=10u l=1u ng=2
xrs5 vcc s5 vss rppd w=0.5u l=7.7u
xmo5a px5 pgate s5 s5 sg13_lv_pmos w=10u l=1u ng=2
xmo5b ib5 pcas px5 px5 sg13_lv_pmos w=10u l=1u ng=2
xrs6 vcc s6 vss rppd w=0.5u l=7.7u
xmo6a px6 pgate s6 s6 sg13_lv_pmos w=10u l=1u ng=2
xmo6b ib6 pcas px6 px6 sg13_lv_pmos w=10u l=1u ng=2
xrs7 vcc s7 vss rppd w=0.5u l=7.7u
xmo7a px7 pgate s7 s7 sg13_lv_pmos w=10u l=1u ng=2
xmo7b ib7 pcas px7 px7 sg13_lv_pmos w=10u l=1u ng=2
xrs8 vcc s8 vss rppd w=0.5u l=7.7u
xmo8a px8 pgate s8 s8 sg13_lv_pmos w=10u l=1u ng=2
xmo8b ib8 pcas px8 px8 sg13_lv_pmos w=10u l=1u ng=2
xrs9 vcc s9 vss rppd w=0.5u l=7.7u
xmo9a px9 pgate s9 s9 sg13_lv_pmos w=10u l=1u ng=2
xmo9b ib9 pcas px9 px9 sg13_lv_pmos w=10u l=1u ng=2
xrs10 vcc s10 vss rppd w=0.5u l=7.7u
xmo10a px10 pgate s10 s10 sg13_lv_pmos w=10u l=1u ng=2
xmo10b ib10 pcas px10 px10 sg13_lv_pmos w=10u l=1u ng=2
xrs11 vcc s11 vss rppd w=0.5u l=7.7u
xmo11a px11 pgate s11 s11 sg13_lv_pmos w=10u l=1u ng=2
xmo11b ib11 pcas px11 px11 sg13_lv_pmos w=10u l=1u ng=2
.ends bias
