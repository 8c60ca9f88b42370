Shunt replica stack
===================

The shunt replicas are calibrated where a shunting slice sits in a run: VDD/6 across them, the upper end
at 7/12 VDD and the lower end at 5/12 VDD. Their current comes from a full copy of the pull-up leg whose
lower end is held at 3/4 VDD, so the copy carries the calibrated 0.75 mA. Three shunt replicas in parallel
share that current, which puts each of them at the 0.25 mA of a shunting slice. A leg copy run at one
third of its drop would give the same 0.25 mA with one replica, but each millivolt of amplifier offset
would then cost three times as much current error (1.3 % for 2 mV), which the shunt budget cannot carry.

Six amplifiers
--------------

The stack needs both ends of the replicas held, so it uses three amplifiers of its own:

.. list-table::
   :header-rows: 1

   * - Node
     - Level
     - Amplifier
     - Drives
   * - copy lower end (shc)
     - 3/4 VDD
     - nh_zcal_amp_n
     - pfet_01v8_lvt cascode
   * - replica upper end (sht)
     - 7/12 VDD
     - nh_zcal_amp_n
     - VCS
   * - replica lower end (shb)
     - 5/12 VDD
     - nh_zcal_amp_p
     - pfet_01v8_lvt source follower

The upper end is sensed by an NMOS-input amplifier because a pfet_01v8_lvt pair cannot take 1.0 V at
ss -40 C and 1.71 V: its threshold there is 0.67 V and the tail needs 0.15 V more than the 0.71 V left.
With the pull-up loop, the pull-down cascode and the pull-down loop, the block therefore holds four
nh_zcal_amp_n and two nh_zcal_amp_p instances.

Lower-end hold
--------------

The lower end must be held against a node that is fed by a current source, so a common-source sink
there gives a loop gain of several tens and two high-impedance poles. A pfet_01v8_lvt source follower is
used instead, with its n-well on its source, beside a 1.3 kohm poly resistor that carries 64 to 93 %
of the current over the corners. The follower then works in weak inversion and its gate sits at
0.1 V at ss -40 C, where nh_zcal_amp_p still pulls its output below 10 mV. The hold loop gain is close to one, like that of the cascode loops, and it
sets the Miller capacitor of nh_zcal_amp_p (2.5 pF). Its phase margin is 48 to 56 degrees over the
corners, the lowest of the six loops. The pull-down, pull-up and shunt loops, whose gains
fall to 0.01 to 0.03 at the strong ends of their windows, get their bandwidth from a 20 uA bias
instead of the 10 uA of the cascode amplifiers, and the hold amplifier runs at 5 uA.
