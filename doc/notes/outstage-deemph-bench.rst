De-emphasis bench: calibration inside the lane run
==================================================

benches/deemph.sp runs the lane without its channel into 100 ohm, with the half-rate and
five-phase clocks through 50 ohm with 50 ps edges and the data words through 100 ohm with
50 ps edges. Slices 0 to 3 are main and slices 4 to 11 post. Every latch holds zero at the
operating point, the word 0x3ff then gives ten ones after an endless run of zeros, and the
zeros after it give the falling transition after ten ones. The bench finds each bit from the
zero crossing of the pad voltage and takes every level as the mean over the middle half of
its bit, with the run level from the seventh bit of the run that the transition bit starts.

The range codes come from the bench's own calibration. The loops are closed with RCAL at
1.8 kohm, and the codes are stepped on operating points from mid-scale on the window
comparator's own flags until no flag is asserted. The control voltages that the loops settle
to also feed two spare copies of the output stage with pads, which give the load per pin and
the return loss in each drive state.

Operating points of the whole lane
----------------------------------

The first version stepped each code by one, as the sequencer does. Every operating point of
the whole lane needs dynamic gmin stepping, because the calibration loops do not converge
from the initial guess, and one point took 60 to 95 s at tt and about a minute at ss. A
nodeset near the tt solution let the calibration alone converge without gmin stepping at tt,
but not at ss and not with the lane around it. Holding the data path unpowered during the
operating points did not help either, because its outputs then float.

The bench therefore steps each code by four until its flag reverses and then by one, which
lands inside the window in four to six operating points at every corner. A code found this
way can lie a few codes from the one that the sequencer finds, but it is inside the window,
so the legs are calibrated. Each ac run repeats the operating point as well, so both spare
stages are excited in the same run, one at each pad.

CPU time
--------

The run at ss on commit cc4748b took 1221 CPU seconds, against about two CPU minutes that
the architecture's budget gives the bench in CI. The search takes three operating points
there, each ac run one more, and the transient its own, at about a minute each, and the
22 ns transient about six minutes. The bench runs at ss only, because both de-emphasis rows
are judged there.
