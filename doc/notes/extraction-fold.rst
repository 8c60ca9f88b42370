Extraction: folded fingers
==========================

Magic writes each finger of a transistor and each unit of a parallel resistor as its own
instance, so the output stage's 1351 schematic devices came out as 2968 in its extraction, and
every transient that simulated the extraction ran about 1.5 times slower than on the schematic
(doc/notes/lane-run-time.rst). The stage deck with every extracted capacitor removed still took
337 CPU s against 156 on the schematic, so the instance count, not the wiring, was the cost.

``make extract`` therefore writes the netlist that the benches simulate in two steps:
``signoff extract signoff/nh_outstage.toml nh_outstage -D folded=""`` writes Magic's netlist, and
``nuthatch/fold.py`` merges the instances that share model, terminals, width and length into
one device with ``m`` fingers. A finger drawn the other way round has its drain and source
areas exchanged first, and the areas and perimeters are averaged over the fingers, so the
junction charge of the folded device equals the sum over its fingers. Every wiring capacitor is
kept as Magic gave it. signoff/nuthatch.toml and signoff/nh_outstage.toml name the result as the
stage's ``extracted`` netlist, and sign-off checks that it matches the schematic and holds Magic's
capacitance. The empty ``folded`` takes that name away, so that ``signoff extract`` writes Magic's
own netlist again.

The fold gives 1540 instances (648 transistors and 892 resistors, against 1788 and 1180).
``signoff sim`` of the outstage bench on the folded netlist, on an otherwise idle machine,
gave the same leg resistance as Magic's netlist in the clean-clone CI run of b7f1c5a
(49.94 ohm at tt, 49.854 against 49.8545 ohm at ff) in 36 and 220 CPU s, against 48.8 and
342.7 CPU s there, a run that shared the machine with the other benches.
