Channel model
=============

The channel stands for the module trace and the package between the bench source and the
receiver pads. Each side is a 50 ohm RLGC ladder followed by a lossless line (``T`` element,
``rel=10``) that carries the bulk delay. The subcircuit is ``channel in_p in_n out_p out_n``
in ``channel/channel.spice``, which ``channel/fit_channel.py`` writes. You should never edit
the netlist by hand: change the script and run it again.

.. code-block:: sh

   python3 channel/fit_channel.py --plot

Ladder
------

The ladder has eight pi sections of 5 ps. Each series branch is an inductor followed by three
parallel R-L sections (corners at 0.15, 1.5 and 15 GHz), so that the resistance rises roughly
as the square root of frequency. Each shunt is a capacitor with two series R-C branches
(corners at 3 and 30 GHz), so that the conductance rises with frequency. A 0.5 ohm resistor
carries the DC loss. The ladder holds 102 elements per side, and the sections are short
enough that the response is smooth to 30 GHz.

The script fits the branch values and the shunt capacitance by least squares to a target loss
of 3.60 dB x sqrt(f / 8 GHz) for the conductor and 3.48 dB x f / 8 GHz for the dielectric,
aims at 7.08 dB at 8 GHz, and penalises the return loss. The ladder itself carries about
45 ps of delay. The lossless line adds 350 ps, so the bulk delay is outside the fit. Discrete
sections are used because LTRA stalls in transient and TXL and CPL give no valid AC analysis.

.. image:: ../channel_loss.png

Results
-------

Between 50 ohm ports, without pads:

========================  ==========  =================================
Figure                    Value       Source
========================  ==========  =================================
Loss at 1 GHz             1.52 dB     fit model
Loss at 8 GHz             7.08 dB     ngspice, channel bench at tt
Loss at 16 GHz            12.10 dB    fit model
Worst fit error to 30 GHz 0.19 dB     fit model
Worst return loss         21.0 dB     fit model (near 0.5 GHz)
Group delay at 8 GHz      395 ps      fit model
========================  ==========  =================================

The fit model agrees with an ngspice AC run of the netlist to 0.001 dB, and the transient
pulse response (62.5 ps pulse, 20 ps edges) agrees with the inverse FFT of the AC response
to 0.1% of the peak. ``tests/test_channel.py`` checks both.

Design failures
---------------

Fit without a return-loss term
   A first fit on the insertion loss alone matched the target to 0.2 dB but left ``|S11|``
   between 0.13 and 0.36, depending on the branch corners. The fit had traded the match of
   the short ladder for the shape of the loss. The residual now includes ``|S11|`` and the
   shunt capacitance is a free parameter, which brings the worst ``|S11|`` to 0.089.
