Extraction: folded fingers
==========================

Magic writes each finger of a transistor and each unit of a parallel resistor as its own
instance, so the output stage's 1351 schematic devices came out as 2968 in its extraction, and
every transient that simulated the extraction ran about 1.5 times slower than on the schematic
(doc/notes/lane-run-time.rst). The stage deck with every extracted capacitor removed still took
337 CPU s against 156 on the schematic, so the instance count, not the wiring, was the cost.

``make extract`` therefore writes the netlist that the benches simulate in two steps:
``signoff extract signoff/nh_outstage.toml nh_outstage -D folded=""`` writes Magic's netlist, and
``nuthatch/fold.py`` merges the transistor fingers that share model, terminals, width and length
into one device with ``m`` fingers. A finger drawn the other way round has its drain and source
areas exchanged first, and the areas and perimeters are averaged over the fingers, so the
junction charge of the folded device equals the sum over its fingers. signoff/nuthatch.toml and
signoff/nh_outstage.toml name the result as the stage's ``extracted`` netlist, and sign-off
checks that it matches the schematic and holds Magic's capacitance. The empty ``folded`` takes
that name away, so that ``signoff extract`` writes Magic's own netlist again.

The poly units and every wiring capacitor are kept as Magic wrote them. An earlier fold also
wrote parallel 0.35 um poly units as one ``sky130_fd_pr__res_high_po_0p35`` with ``m``, and
ngspice-45 dropped that ``m`` in a deck that held no generic ``res_high_po`` with ``m`` of its
own (``make poly-unit-m``, ``doc/runs/poly_unit_m.txt``). The benches with the replicas were not
affected, but in the stage's DC deck the legs came out about a tenth weak. With the units kept,
``make stage-dc-drive`` gives the folded copy exactly the swing of Magic's netlist (0.851464 V at
ss, ``doc/runs/stage_dc_drive.txt``).

The fold gives 648 transistors in place of 1788 fingers, and keeps the 1180 resistors.
``signoff sim`` of the outstage bench on the first fold (resistors folded too), on a machine shared
with one other run, gave the same leg resistance as Magic's netlist in the clean-clone CI run of
b7f1c5a (49.94 ohm at tt, 49.854 against 49.8545 ohm at ff) in 36 and 220 CPU s, against 48.8 and
342.7 CPU s there, a run that shared the machine with the other benches. The deemph bench at ss gave
the same transition bit and ratio error (0.78472 and 1.98174 dB) in 534 against 686 CPU s, and the
zout bench at ff and -40 C the same walk and leg figures in 353 against 550 CPU s.
