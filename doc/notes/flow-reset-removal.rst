Hold repair on the reset releases
=================================

The first routed run of nh_tx_logic missed setup by 0.41 ns at the slow corner on the recovery
checks of the 20:10 stage, and hold by 0.79 ns in the flow's own report at the fast corner.

Cause
-----

The data path releases its reset from two flops on CLK250 (reset_sync in nh_tx_data, which
synthesis merges with reset_hold in nh_tx_logic). Both drive asynchronous resets of registers on
CLK125, whose latency is the CLK250 tree, the divider and the CLK125 tree, about 2 ns more than
that of CLK250 at the slow corner. The removal checks of these releases against CLK125 failed, and
the flow's session with both corners loaded adds the slow latency up to the divider at the fast
corner too. Hold repair put a chain of more than twenty buffers on the release net, which also
feeds the registers of the 20:10 stage on CLK250, and their recovery checks then failed.

Fix
---

CLK125 is held low while the data path is in reset, and its first rising edge comes one CLK250
cycle after the release, so no CLK125 edge falls beside a release. The SDC now declares the paths
from CLK250 to CLK125, which are only these releases, false for hold. The recovery checks stay.
No hold buffer is placed on the release nets since, and the recovery checks of the 20:10 stage
pass at both corners.
