Window limits and comparators
=============================

Each control line is compared with a weak limit and a strong limit. The limits come from diode
copies of the line's control device (same type and length, n-well or isolated p-well on the source),
each biased near its threshold current with its source on a tap of the window's own divider. A tap
0.5 V from the rail then puts the diode's gate at the line voltage that gives the control device its
least usable overdrive, and the limit tracks threshold over corners and temperature. The VCS weak limit
is set the same way for 0.15 V of overdrive below the shunt device's middle node.

The strong limit of VCP comes from a third diode copy at 1.0 V of overdrive. The legs would stay
usable up to the rail, but past 1.0 V the pull-up loop gain falls below 0.01 and the loop could not
settle within 5 us from enable. VCN and VCS have poly across their control devices, so their loop gain
stays near or above 0.01 up to the rail, and their strong limits are fixed fractions of VDD. The VCN
limit lies 1/36 of VDD below VDD (46 to 53 mV) and the VCS limit 3/72 of VDD above VSS (65 to 74 mV). The VCS limit
sits that high because nh_zcal_amp_n cannot pull the line below about 35 mV at ss 125 C against its
80 uA output source, and a loop stopped near that floor leaves up to 2.3 mV of drop error on the shunt
replicas.

Limit tracking
--------------

The table gives the limits from an operating point of the window alone, and the error of the weak
limits against the control voltage at which the leg's control device has exactly its least usable
overdrive (legs version 0.5). The diode's overdrive at a fixed current rises with temperature, which
gives the spread.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCP strong, V
     - VCP weak, V (error, mV)
     - VCN weak, V (error, mV)
     - VCS weak, V (error, mV)
   * - tt 27 C
     - 0.441
     - 0.947 (-4)
     - 1.198 (-22)
     - 0.429 (+13)
   * - tt -40 C
     - 0.338
     - 0.837 (+23)
     - 1.256 (-14)
     - 0.327 (+50)
   * - tt 125 C
     - 0.589
     - 1.098 (-54)
     - 1.134 (-13)
     - 0.572 (-47)
   * - ss 125 C
     - 0.450
     - 0.935 (-19)
     - 1.171 (+15)
     - 0.426 (-39)
   * - ss -40 C
     - 0.200
     - 0.670 (+55)
     - 1.300 (+12)
     - 0.175 (+54)
   * - ff -40 C
     - 0.470
     - 1.000 (-14)
     - 1.219 (-33)
     - 0.468 (+35)
   * - ff 125 C
     - 0.720
     - 1.253 (-98)
     - 1.108 (-31)
     - 0.693 (-79)

A positive error on VCP or VCS (negative on VCN) lets the window reach slightly less overdrive than
intended. The worst cases are 0.45 V on VCP at ss -40 C and 0.10 V on VCS at ss -40 C. Ramping each
line through the window at 18 mV/us at all seven corners, WLO and WHI switch within 37 mV of these
limits. Most of that is comparator delay (up to 2 us in the nmos-input comparators at -40 C), which the
sequencer's settle wait covers.

Clamps
------

VCP and VCS are clamped about 0.15 V past their weak limits, by a diode copy from a tap 0.1 V further
out, a second diode below it and a pfet_01v8_lvt eight diodes wide that sinks the amplifier's 80 uA.
The clamp on VCP bounds the pull-up loop gain (see zcal-weak-end-oscillation). The clamp on VCS keeps
the shunt line from running to VDD while the stack current builds up after enable. With it and a
20 uA bias for its amplifier, VCS settles in 4.5 us at ss 125 C, at the code the sequencer finds,
where the line sits just inside its strong limit. Both lines still pass their weak limits, so WLO is asserted
whenever a loop runs out of range on that side.

Comparator failures met
-----------------------

Two comparator problems were found by ramping each line through its window:

* A pmos-input comparator cannot compare inputs within about 0.4 V of VSS, because its mirror needs
  more voltage than the pair leaves it. VCP, VCS and their low limits therefore reach their comparators
  through matched pfet_01v8_lvt followers that shift them up by a threshold, and VCN and its limits
  through nfet_01v8 followers that shift them down. The VCP weak limit lies up to 1.3 V and is compared
  unshifted, because a shift would starve the pair at ff.
* At ff 125 C the lvt threshold is near 0.1 V, so the shifted inputs sit low and the first-stage output
  of a pmos-input comparator tops out at 0.8 V, below the switching point of an inverter at 1.89 V.
  A small nfet gain stage with a 2 uA load now follows each pmos-input comparator.

Select
------

WSEL picks the flags of one line (00 VCP, 01 VCN, 10 VCS, 11 neither) in static logic, so selecting a
line never touches the control lines. WLO and WHI are held low while CAL_EN is low.
