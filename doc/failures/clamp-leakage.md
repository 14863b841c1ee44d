# Clamp leakage on the feedback nodes at 70 C

## What was seen

The clamp that sank a hundredth of its excess from vp (XMclamp W/L 0.1) first had a dummy of the
same size on vn, with its gate on vss, so that the two inputs would leak alike. With the extracted
preamplifier at ff_hot (`signoff sim` of preamp_ac and preamp_noise on copies of the working
tree), the low corner rose from about 25 Hz to 147 Hz, the lowest in-band gain fell to 39.17 dB
(39.90 dB before the clamp) and the noise rose to 3.45 uVrms. Without the dummy it was still
150 Hz and 39.13 dB. tt and ss_cold were unchanged.

## Cause

At rest the sink holds the clamp's diode node about 0.1 V above vss, where the W/L 10 diode passes
nanoamperes at 70 C, and XMclamp sank a hundredth of that from vp. vp, vn and out then sit below
vcm by the drop that the pseudo-resistors need to carry that current, and their conductance grows
exponentially with it. The dummy on vn added a sink that XMprn's weak side cannot feed at all.

Moving the two devices' sources a diode drop above vss, on nstack and then on a node of their own,
turned them off at rest, but the preamplifier layout bench then found its operating point only by
ngspice's transient fallback, in a state with 12 to 14 dB of gain at two corners. That change was
dropped.

## Fix

XMclamp is W/L 0.02 (0.3 um by 15 um), a five-hundredth of the diode, with no dummy. At ff_hot the
low corner is 64 Hz, the lowest in-band gain 39.85 dB and the noise 3.21 uVrms. The clamp bench still
finds pre_out 89.5 mV above vcm_pre 0.5 ms after a 10 mV fall at ff_hot and 125 mV at ss_cold,
against 200 mV.
