* Receiver termination and pads

.subckt rx_term pad_p pad_n vcc vss

* ESD clamps on each pad
* kit 2 kV cells, fixed size, about 47 fF per pad at tt
xesd_up_p vcc pad_p vss diodevdd_2kv
xesd_dn_p vcc pad_p vss diodevss_2kv
xesd_up_n vcc pad_n vss diodevdd_2kv
xesd_dn_n vcc pad_n vss diodevss_2kv

* 50 ohm per side to the centre tap
* 4 um wide: 0.5 mA/um at 2 mA signal peak, 0.25% width error; 27.6 um gives 50.0 ohm at tt with heads
xrterm_p pad_p tap vss rsil w=4u l=27.6u
xrterm_n pad_n tap vss rsil w=4u l=27.6u

* centre tap at 0.8 vcc, 0.2 mA from vcc
* one material in both legs, so the ratio holds over corners; lengths trimmed for 2.000 V at tt
xrtap_top vcc tap vss rppd w=1u l=9.3u
xrtap_bot tap vss vss rppd w=1u l=38u
* holds the tap for the common mode, 20 MHz corner against the 2 kohm divider
xcdec tap vss cap_cmim w=50u l=50u

* bond pad and its wiring, estimated because the PDK pad model is empty
* The estimate scales with the cap corner (0.9 at bcs), so 168 fF keeps ff_cold above 200 fF.
xcpad_p pad_p vss cparasitic c=168f
xcpad_n pad_n vss cparasitic c=168f

.ends rx_term
