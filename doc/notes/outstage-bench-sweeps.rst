Output stage benches: poly sweep and search speed
=================================================

The range-step bench must move the poly value by a few percent within one
run. Redefining sw_sky130_fd_pr__res_high_po_rs after the corner header has no
effect, because ngspice keeps the first definition of a parameter whose
expression holds a GAUSS term, and alterparam does not find those parameters.
range_step.sp therefore scales the sheet resistance of the body and the head
model of every poly resistor in the legs with altermod, reading the corner's
value first, and restores it after the sweep.

Away from 27 C every new operating point repeats the BSIM4 parameter check of
every transistor, which made a search of thousands of single operating points
take several minutes per corner. The searches in the design-review decks
therefore sweep the control line once per range code (DC, 20 mV steps, 20 mV
past each rail so that the rail point never falls in the first interval of a
measurement) and find the crossing with a measurement.
