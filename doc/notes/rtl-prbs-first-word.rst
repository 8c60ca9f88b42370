Zero word ahead of the PRBS7 seed
=================================

When PRBS_EN was set through CTRL during user traffic, D read 3ff, 3ff, 000, 000, 07f. The 20 zeros
ahead of the seed word take a far-end checker that seeds itself from its first 7 bits into the
all-zero state, where it stays. On the RTL of adf81d9 the prbs scenario of the logic bench printed::

   FAIL prbs: word 2 of the traffic is 00000, PRBS7 word 0 is 8207f at 73042000 ps

Cause
-----

The generator registers its word, and its reset value is zero. The source select followed PRBS_EN
with no register, so on the first word clock after the write the data path sent the generator's
held word (zero after reset), and the generator only produced the seed word on the next edge.
With PRBS_EN high from reset the select and the first word lined up, so tests/test_rtl.py never
saw it.

Fix
---

nh_tx_data registers the select (prbs_on), like the user word. The first word sent after PRBS_EN
rises is now the generator's next word, the seed word 0x8207F after reset (D reads 3ff, 3ff, 07f,
208). When PRBS_EN is cleared and set again the sequence goes on from the word after the last one
sent. The prbs scenario checks every word against an independent PRBS7 across such a gap, and
tests/test_rtl.py checks the same at the data path with rtl/tb/nh_tx_data_switch_tb.sv.
