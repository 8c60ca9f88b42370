Slow window bus in the 5:1 mux
==============================

Cause
-----

The first nh_mux5 put each window on a shared node as a clocked inverter, with the data device and the two window devices in series, and drove OUT through an inverter. From an S edge to OUT took about 360 ps at tt, against about 125 ps from CKP to the root output of nh_ckbuf_hr. The offset between S0 and CKP is one fixed time, so the difference between the two paths moves delta from corner to corner, and at the first sizing delta spread over 236 ps between ff and ss, well beyond the 100 ps that the FFE latches allow.

A second version drove OUT directly through two pass gates in series per window. It was faster, but a window whose gates were half open left its middle node on OUT, so OUT carried two idle windows besides the load. Its edges took up to 430 ps from 10 % to 90 % at ss -40 C, and E rising and falling differed by 46 ps there.

Fix
---

Each window now has a single pass gate from its own driver. A NOR and a NAND decode the window's two phases into the enable pair of that gate, so OUT carries only the five pass-gate drains and its load, and every OUT edge passes one P-type and one N-type transition in each direction. The S to OUT path is about 170 ps at tt and tracks the root buffer closely enough that delta stays inside 100 to 200 ps at every corner (see mux5-serialiser.rst). The decode costs 40 transistors a mux.
