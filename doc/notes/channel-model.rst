Channel model
=============

The channel is an edge-coupled stripline pair in a board laminate of the
FR-4 class, modelled from its geometry with skin loss and dielectric loss.
One line, cut to three lengths, gives the 6, 14 and 17 dB channels, where the
loss is the differential insertion loss SDD21 at 1.25 GHz in a 100 ohm
differential reference, without pads. The model is the project's own. It uses
no channel file of any standard, and no compliance with a standard is claimed.

Cross-section and materials
---------------------------

The strip width is solved so that the odd mode is 50 ohm at 1 GHz.

=============================  ====================================
Quantity                       Value
=============================  ====================================
Plane-to-plane spacing         0.220 mm
Strip width (solved)           0.1027 mm
Edge-to-edge spacing           0.150 mm
Copper thickness               17.5 um, 1.724e-8 ohm m, smooth
Laminate at 1 GHz              permittivity 4.0, loss tangent 0.020
Odd-mode impedance             50.0 ohm (100 ohm differential)
Even-mode impedance            54.2 ohm
DC resistance of one strip     9.59 ohm/m
Loss at 1.25 GHz               5.30 dB/m conductor, 4.55 dB/m dielectric
=============================  ====================================

The even- and odd-mode impedances come from Cohn's formulas for zero-thickness
strips (Cohn, "Shielded coupled-strip transmission line"). The copper is
described by its internal impedance ``Rdc*sqrt(1 + s/w0)``, which is causal,
starts from the true DC resistance and grows as the square root of frequency.
Its high-frequency asymptote is set by the stripline attenuation formula of
Wheeler's incremental-inductance rule (Pozar, *Microwave Engineering*,
section 3.7), applied to one strip, and the corner ``w0`` falls at 15.6 MHz.
The laminate follows the wideband Debye model of Djordjevic and Sarkar
(Djordjevic et al., "Wideband frequency-domain characterization of FR-4 and
time-domain causality") with poles from 1e4 to 1e12 rad/s, so the permittivity
falls from 4.35 at 1 MHz to 3.88 at 10 GHz with a nearly constant loss tangent.
Both modes use the same copper loss, so proximity effects between the strips
are not modelled.

Lines
-----

=========  ==========  ==============  =============  =============  ===========
Channel    Length      Delay (fitted)  SDD21 model    SDD21 SPICE    SDD21 at DC
=========  ==========  ==============  =============  =============  ===========
6 dB       0.6098 m    3.97 ns         -6.000 dB      -6.009 dB      -0.49 dB
14 dB      1.4229 m    9.31 ns         -14.000 dB     -14.006 dB     -1.11 dB
17 dB      1.7278 m    11.33 ns        -17.000 dB     -17.009 dB     -1.33 dB
=========  ==========  ==============  =============  =============  ===========

Vias, connectors and copper roughness are not in the model, so a routed
channel with the same loss would be shorter. ``doc/plots/channel_loss.png``
shows SDD21 of the three lines up to 5 GHz.

S-parameters
------------

scikit-rf builds each mode as a line of its own propagation constant and
characteristic impedance (``skrf.media.DefinedGammaZ0``), and the two modes
are combined into a mixed-mode four-port and converted to single-ended ports.
You can use the model directly from Python:

.. code-block:: python

   from nuthatch import channel

   length = channel.length_for_loss(14.0)
   four_port = channel.network(length, frequencies)   # near P, near N, far P, far N
   gain = channel.sdd21(length, frequencies)
   time, far = channel.pulse_response(14.0)            # 1 V differential pulse, 50 ohm a side

Note that the single-ended ports are 50 ohm and the mixed-mode ports are
100 ohm differential and 25 ohm common.

SPICE view
----------

``channel.write_spice(path, loss_db=14.0)`` fits the line and writes the
subcircuit ``nh_channel`` at run time, so the view is never committed. By
default the same file also holds ``nh_farend``.

=======  =========================
Port     Meaning
=======  =========================
NEAR_P   driver side, positive
NEAR_N   driver side, negative
FAR_P    receiver side, positive
FAR_N    receiver side, negative
=======  =========================

Ground is node 0. A coupled RLGC ladder cannot be used for a line of 9 ns at
this accuracy (see ``channel-ladder.rst``), so each mode is written by the
method of characteristics. At each end the fitted characteristic admittance
(positive R-C and R-L branches) is placed in parallel with a current source
that carries the wave arriving from the other end. That wave is passed
through the fitted propagation function, which has ten real poles and no
delay, and then through a matched lossless T line with ``rel=10`` that holds
the delay. Controlled sources split the pins into odd and even modes, so every
pin is a controlled current and an ideal source can drive it. The DC gain of
each fit is set from its DC admittance, so the DC resistance of the line is
exact.

The view has 114 nodes. Its agreement with the scikit-rf model, measured by
``tests/test_channel.py``, is listed below. The pulse is 400 ps wide with
50 ps edges and 1 V differential, from 50 ohm a side into 50 ohm a side, and
the reference is an inverse FFT of the scikit-rf SDD21.

=========  =============  ============================
Channel    Pulse peak     Largest pulse error
=========  =============  ============================
6 dB       360.2 mV       0.09 % of peak
14 dB      206.5 mV       0.09 % of peak
17 dB      168.8 mV       0.09 % of peak
=========  =============  ============================

A 100 ns transient of the 14 dB view with PRBS7 at 2.5 Gb/s into ``nh_farend``
takes about 3.5 CPU seconds on one thread with a 2 ps step limit, and about
1 s with a 5 ps limit.

The fits are made from 10 kHz to 25 GHz. Below 1 MHz SDD21 of the view is
within 0.01 of the model, and above 1 MHz within 0.003. The fitted modes are
passive to within 1e-4 near 10 kHz, which cannot build up in a run of
microseconds.

Far end
-------

``nh_farend FAR_P FAR_N`` is the receiver termination: 50 ohm from each pin
to a centre node that is bypassed to ground by 1 nF, and 200 fF from each pin
to ground. The differential load is 100 ohm, and the common mode sees 25 ohm
above about 10 MHz. The centre node has no DC path of its own, so the common
mode settles at the driver's output level. ``channel.write_farend(path)``
writes it alone for a bench without the channel.

Loss measurement
----------------

``channel.channel_loss_db(path)`` runs an ngspice ``.ac`` of the
``nh_channel`` in ``path`` at 1.25 GHz, with 50 ohm a side at both ends, and
returns the loss in dB (``channel_loss_db``). It raises if the file is
missing, if ngspice fails or prints an error, and if the figure is missing,
repeated or not a number.

Commands
--------

====================================================================  ==========================================
Command                                                               Result
====================================================================  ==========================================
``python3 -m nuthatch.channel spice FILE --loss 14``                  writes ``nh_channel`` and ``nh_farend``
``python3 -m nuthatch.channel farend FILE``                           writes ``nh_farend`` alone
``python3 -m nuthatch.channel loss FILE``                             prints ``channel_loss_db``
``python3 -m nuthatch.channel summary FOLDER``                        fits, writes and checks the three lines
``python3 -m nuthatch.channel plot doc/plots/channel_loss.png``       draws the loss plot
``python3 -m pytest -s tests/test_channel.py``                        runs the tests (about 25 s)
====================================================================  ==========================================

The module holds numpy's BLAS to one thread, because the fits are small and
threads only slow them. This works only if ``nuthatch.channel`` is imported
before numpy, so set ``OPENBLAS_NUM_THREADS=1`` in any script that imports
numpy first.
