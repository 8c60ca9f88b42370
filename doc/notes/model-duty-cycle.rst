Model: duty-cycle error
=======================

The lane is clocked at half rate, so an error in the clock's duty cycle makes
the slots of even bits shorter than those of odd bits, or the reverse. The
model builds the near-end pulse of each cursor twice, once for an even slot and
once for an odd one, with each edge moved by half the duty-cycle error. Even and
odd bits are decided at the same sampling instants, each against neighbours of
the other parity, and the two eyes' error rates are averaged. The only sampling
jitter is the 2 ps rms of random jitter.

Measuring the error
-------------------

The model bench reads the error from the main slice's four gate lines in its
pulse run, as the difference in mean edge time between edges on even and on odd
slot boundaries. Rising and falling edges are averaged apart, because their
delays differ and random data puts unequal numbers of each on the two
parities. The output legs add no delay that depends on the parity, so the error
at the gate lines is the error at the pads.

The edges are matched to the main slice's own bit changes to find how many
slots they lag their bits, so that the error can be signed by the bits' places.
It is positive when the bits in even places start late and end early, that is
when even slots are the short ones. The bench prints its size as
``duty_cycle_error_ps`` and says in its log which parity is short.

Slot pulses
-----------

With s the step response of a cursor's near-end pulse, the pulse is
s(t) - s(t - UI), and a slot that starts e/2 late and ends e/2 early gives
s(t - e/2) - s(t - UI + e/2), where e is the signed error. The step response is
the running sum of the pulse, UI by UI. A fitted pulse is not exactly a
difference of two steps a UI apart: the four UIs of each phase of the tt pulses
sum to a level that ripples by about 2 mV across the UI. Left alone, that ripple
stays in the step response after the pulse has ended, and moving an edge turns
it into an offset that lasts as long as the channel's tail. Each phase's ripple
is therefore spread over the pulse's four UIs before the running sum, which
leaves the pulse itself unchanged and makes its step response settle. The edges
are moved by linear interpolation of the step response (``slot_pulse`` in
``nuthatch/model.py``).

Both slot pulses of each cursor then go through the channel. A symbol's pulse
through the slice split takes its main term and the first halves of its post
and pre terms from its own slot. The second half of a post term falls in the
next slot and that of a pre term in the previous one, so they take the pulses
of the other parity.

Cause
-----

The first model added the error to the sampling instant as a dual Dirac at plus
and minus half its size. That moves every cursor by the same time and misses
two effects. A short slot carries less energy to the far end. The post and pre
terms that the equalisation puts in the neighbouring slots no longer cancel
the channel's long tail when the two slots differ in length, so every symbol
leaves a small residue on many later bits. The table compares the two on the
slice pulses of the tt model run named under Results, with 2 mV rms noise and
2 ps rms jitter (model, schematic pulses).

.. list-table::
   :header-rows: 1

   * - Duty-cycle error, ps
     - Line
     - Dual Dirac, mV
     - Even and odd slots, mV
   * - 1.68 (measured)
     - 14 dB
     - 300.50
     - 295.21
   * - 3
     - 14 dB
     - 300.48
     - 290.44
   * - 20 (budget at the pad)
     - 14 dB
     - 299.02
     - 228.81
   * - 1.68 (measured)
     - 17 dB
     - 198.55
     - 194.92
   * - 20
     - 17 dB
     - 197.62
     - 138.84

The eye falls about linearly with the size of the error, because the 1e-12
contour of the averaged rates follows the worse of the two eyes. The 20 ps that
the architecture's timing budget allows at the pad would cost the 14 dB eye a
quarter of its height.

Checks
------

``tests/test_model.py`` checks each part against a closed form or a direct
waveform:

* symbols with linear 100 ps edges and a 0.1 V top, whose eye width follows
  from one Gaussian of noise and jitter on the edge's slope, at 2 and 4 ps rms
  of jitter and at 10, 20 and 40 ps of duty-cycle error, each within 0.002 UI
  (doubling either quantity moves the width by more than 0.02 UI),
* the slot pulses of those symbols against the same symbols drawn with their
  edges moved, for both parities and both signs, which also fails for a
  doubled move or a swapped edge,
* the post term's second half taking the other parity,
* PRBS7 superposed from even and odd pulses on the 14 dB line against the same
  bits driven with even UIs 20 ps short and carried through the channel
  (26.26 against 26.25 mV, 38 % below the eye with equal UIs),
* the signed error of gate lines whose edges follow known bits at a latency
  of four and five slots.

Agreement run
-------------

The lane bench superposes the model's pulses over the lane's own bits for
``eye_height_error_pct``, and it takes the even and odd slot pulses with the
signed error there too. The lane's bits pass through the same FFE latches and
clock phases as the pulse run's (even bits through the even delay line in
both decks), and the lane's first compared bit is an even one, so the signed
error of the pulse run applies to the lane's bits. On the slice pulses of the
model runs below and PRBS7, the superposed eye moves from 353.19 to 352.58 mV
at tt and from 332.46 to 332.39 mV at ss, against 353.60 and 330.41 mV with the
sign reversed.

Results
-------

``signoff sim signoff/nuthatch.toml model --corner CORNER`` on commit e19adf7
gave the figures below (model, schematic pulses). The figures before are the
previous model on the same pulse runs, which repeats the tt run on commit
adf81d9 to the last digit and the ss figures of the earlier sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - duty-cycle error, ps
     - 1.68
     - 1.68 (even slots long)
     - 3.10
     - 3.10 (even slots long)
   * - eye height on 6 dB, mV
     - 789.92
     - 786.25
     - 742.19
     - 735.37
   * - eye height on 14 dB, mV
     - 300.50
     - 295.21
     - 266.76
     - 258.33
   * - eye width on 14 dB, UI
     - 0.763
     - 0.761
     - 0.723
     - 0.719
   * - eye height on 17 dB, mV
     - 198.55
     - 194.92
     - 177.62
     - 170.02
   * - log10 error-rate bound at the 14 dB centre
     - -1040.3
     - -1004.5
     - -837.8
     - -789.3

The ff corner was not run with this model. The bench took 192 and 189 CPU s
at tt and ss, against 199 s at tt before, so the second eye costs no more than
the spread between runs on a shared machine.
