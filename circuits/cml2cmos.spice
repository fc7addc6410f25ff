* CML to CMOS converter

* mult widens every device alike, so the bias points stay and the delay holds into mult times the load.
* The ck1 converter runs at mult=3 for deser8's ck1g pin and wire (49 fF), three times a stream's load.
.subckt cml2cmos in_p in_n out vcc vdd vss mult=1

* shift both inputs down by one Vbe
* 60 uA a side at tt sets the emitter speed, base current under 1 uA
xq1 vcc in_p shift_p vss npn13G2 Nx={mult}
xq2 vcc in_n shift_n vss npn13G2 Nx={mult}

* divide down to the pMOS pair input range
* 19.5 k over 4.9 k, ratio 0.2 keeps the tap at 0.23 to 0.34 V at every corner
xr1p shift_p tap_p vss rhigh w=0.5u l=5.9u m={mult}
xr2p tap_p vss vss rhigh w=0.5u l=1.4u m={mult}
xr1n shift_n tap_n vss rhigh w=0.5u l=5.9u m={mult}
xr2n tap_n vss vss rhigh w=0.5u l=1.4u m={mult}

* lift the ratio at high frequency
* 96 fF against about 15 fF of gate passes most of each edge, the divider sets the level after it
xc1p shift_p tap_p cap_cmim w={mult * 8u} l=8u
xc1n shift_n tap_n cap_cmim w={mult * 8u} l=8u

* pMOS pair with a resistor tail and an nMOS mirror load
* 1.9 k tail, about 0.14 mA, with no bias pin to copy from
xrt vdd ptail vss rppd w=0.5u l=3.5u m={mult}
* wide and short, so a 30 mV tap difference steers most of the tail
xmp1 mirror tap_p ptail vdd sg13_lv_pmos w=6u l=0.13u m={mult}
xmp2 amp tap_n ptail vdd sg13_lv_pmos w=6u l=0.13u m={mult}
* half the pair width, which sets amp near 0.6 V at balance
xmn1 mirror mirror vss vss sg13_lv_nmos w=3u l=0.13u m={mult}
xmn2 amp mirror vss vss sg13_lv_nmos w=3u l=0.13u m={mult}

* square up and drive the load
* the first inverter is nMOS heavy to trip near the balance level of amp
xmn3 amp2 amp vss vss sg13_lv_nmos w=1.5u l=0.13u m={mult}
xmp3 amp2 amp vdd vdd sg13_lv_pmos w=2u l=0.13u m={mult}
* sized for about 18 fF, a stream's 100 um of wire and two D pins of deser8
* ck1g gets mult=3 rather than a wider stage here. A 4 um / 8 um stage alone was 12 ps slower
* into ck1g's 49 fF at ss_hot than this one, because it loads the small inverter ahead of it.
xmn4 out amp2 vss vss sg13_lv_nmos w=2u l=0.13u m={mult}
xmp4 out amp2 vdd vdd sg13_lv_pmos w=4u l=0.13u m={mult}
.ends cml2cmos
