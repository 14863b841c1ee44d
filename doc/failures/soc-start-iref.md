# SoC instance without a nodeset on iref

## What was seen

With the channel under `xsoc.xchannel` and nodesets written for that path with no net mapped to the
iref pin, Newton's method failed at ss_cold, nominal and in all four mismatch samples tried, and
the soc_start bench, which allows no fallback, stopped without a figure (`signoff sim` of soc_start
on a copy of the working tree of the commit that adds the bench).

## Cause

iref is the channel's pin, not an inner node, so a file written for an instance path cannot know
the SoC's net on it. The pin rests about two NMOS Vgs above vss, and the whole bias follows it:
from 0 V on iref the mirrors start off, and the stepping path folds as it does for the channel
without nodesets (see the note on the operating point).

## Fix

`make nodesets INSTANCE=... PINS="iref=NET"` maps the pin to the SoC's net, and the README asks for
it. With iref mapped, the same runs settled with the electrode 0.21 uV from its DC level at tt,
ss_cold and ff_hot, in two mismatch samples at ss_cold, and at ss 3.15 V -20 C with a file settled
there (`AT=ss,3.15,-20,wcs`). The bench soc_start runs the mapped file in CI (row
`soc_start_settled`).
