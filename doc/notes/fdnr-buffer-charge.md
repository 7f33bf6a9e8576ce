# FDNR buffer could not settle: 0.8 V offset on every ladder node

First whole-ladder run: every node drifted from vcm to about 2.7 V within
0.2 ms, and the 2 kHz gain was far off, because vout left the output buffer's
range.

Cause: K and the stores were charged between the buffer output and vss, so the
buffer moved about 14 pF through 1.9 V each period, 27 pC, more than its 50 uA
second stage can deliver in one phase. The settling error acts as an offset of
a few mV at the buffer, and K turns 2 Cd times that offset into a DC current
into the ladder node each period, which only the bleeds (about 3 nS) return.

Fix: K and the stores take vcm as their reference. The recursion is unchanged,
because the reference cancels between K and the store, and the buffer now
moves only the signal swing. The nodes then sat within 3 mV of vcm.

The sensitivity itself stays: a buffer offset vos gives a DC current of
2 Cd vos per period. It is listed as open.
