# Substrate ring failed DRC at its corners

When the ring of substrate taps was added around the OTA, DRC reported Cnt.b, CntB.a1 and M1.c1
at its corners.

Cause: the contacts of the vertical sides started at the same place as those of the horizontal
sides, so two contacts overlapped in each corner and formed one short bar.

Fix: the contacts of the vertical sides start and end 0.8 um from the corners, which the
horizontal sides cover.
