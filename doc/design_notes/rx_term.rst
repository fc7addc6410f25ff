Receiver termination
====================

``rx_term`` terminates each pad in 50 ohm of rsil to a centre tap at 0.8 x vcc (2.0 V at tt).
A divider of two rppd resistors sets the tap from vcc and draws 0.2 mA. A 3.75 pF cap_cmim
holds the tap for the common mode. Each pad carries the kit ESD cells diodevdd_2kv and
diodevss_2kv and an estimate of the bond pad and its wiring on cparasitic, because the PDK's
bond pad model is empty.

=========  ==========================================
Port       Use
=========  ==========================================
pad_p      positive pad, to the CTLE input
pad_n      negative pad, to the CTLE input
vcc        2.5 V supply, ESD rail and divider top
vss        ground, ESD rail and resistor bulk
=========  ==========================================

Testbench
---------

The termination bench drives the two pads in antiphase through DC blocks, so each pad keeps
its own bias and the centre tap stays at AC ground. ``kerla/padcap.py`` reads the pad
voltages and currents and prints the least pad capacitance, Im(Y)/omega at 2 GHz, as
``pad_cap_ff``. It also prints the differential return loss at 8 GHz against 100 ohm
(``rl_8g_db``) and the resistance per side at 100 MHz (``term_ohm``). The deck prints the
vcc current (``vcc_ma``). The specification requires at least 200 fF at every corner.

Results
-------

From ``signoff sim signoff/kerla.toml termination --corner CORNER``, schematic:

=========  ==========  =========  ========  ========
Corner     pad_cap_ff  rl_8g_db   term_ohm  vcc_ma
=========  ==========  =========  ========  ========
tt         220.7       11.46      50.00     0.203
ss_hot     239.2       9.01       67.34     0.174
ss_cold    235.9       11.20      45.27     0.177
ff_cold    201.6       11.36      34.59     0.239
=========  ==========  =========  ========  ========

Note that the termination moves from 34.6 to 67.3 ohm per side over the corners. The rsil
sheet resistance spans 6.02 to 7.98 ohm per square and its temperature coefficient is
3100 ppm/K in the PDK models.

Design failures
---------------

Pad estimate sized at tt
   With the pad estimate sized for about 205 fF at tt (158 fF on cparasitic), ff_cold read
   192.5 fF. The PDK scales cparasitic with the cap corner (0.9 at bcs, 1.1 at wcs), while the
   ESD and resistor share only falls from 52.7 fF to 50.4 fF at ff_cold. The estimate is now
   168 fF, which gives 201.6 fF at ff_cold and 220.7 fF at tt.

Other pad at AC ground
   With one pad driven and the other at AC ground, the bench read 608 fF at tt. The centre
   tap is then no longer a virtual ground, and the reactance of its decoupling capacitor,
   seen through the other 50 ohm resistor, appears as capacitance. The pads are now driven
   in antiphase, which gives the load that a differential signal sees.

Two-point AC sweep
   ``ac lin 2 2g 8g`` returned only the 2 GHz point. In ngspice-45 a linear sweep of two
   points gives one row (three or more points are complete). The bench runs one
   single-point AC analysis per frequency.
