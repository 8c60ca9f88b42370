Lane energy over the wrong bits
===============================

The lane bench took the supply energy per bit over the window in which the compared bits arrive at
the far end. The channel delays them by 9.5 ns (about 23.7 UI), so that window held the supply
current of about bits 24 to 159 while the bits compared were 0 to 135.

Cause
-----

The energy used the far-end window of the bit comparison. A shunt-path FFE draws supply current only
from the slices that drive, and a post slice shunts in a run of equal bits, so the energy per bit
follows the pattern of the bits that the pads send in the window.

Fix
---

The bench now aligns the near-end differential voltage, v(txp) - v(txn), with the bits sent, by the
same sampling and lag search as the far end, and takes the energy over the 136 UI in which the pads
send the compared bits. The window opens half a UI before the centre of the first compared bit. Any
wrong bit at the near end fails the bench. The near-end common mode, cm_pp_mv and cm_rms_mv, is
taken over the same window.

In the run of ``make lane`` at tt on commit 09eb333 (schematic), the near end sends the compared bits
from 10.410 ns and the far end receives them from 19.900 ns. Over the near-end window the energy is
22.378 pJ/bit, and over the far-end window of the same run it would be 23.074 pJ/bit.

The near-end common mode of the same run swings 197.48 mV peak to peak and 27.11 mV rms over the
window. At ss, in ``signoff sim signoff/nuthatch.toml lane --corner ss`` on commit 9c5e07f, it
swings 171.59 mV peak to peak and 24.30 mV rms (schematic), and the energy is 20.483 pJ/bit near end
against 21.103 pJ/bit over the far-end window.
