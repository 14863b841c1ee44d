# Pseudo-resistor conductance spread over three decades

The first preamplifier set its input nodes with back-to-back diode-connected PMOS pseudo-resistors.
Their conductance near zero bias is an exponential of the threshold voltage, so it spread from about
3.5e-15 S at ss_cold to 4e-12 S at ff_hot (low corners 0.0055 Hz to 6.6 Hz with the 102 fF Cf). At
ss_cold the input nodes were held by femtoamperes, below the solver's 1e-12 A current tolerance, so
their DC level was undefined for Newton's method, and a transient from power-up needed seconds to
settle them.

Fix: each pseudo-resistor is one NMOS (0.3/42 um) in weak inversion whose gate is held a replica Vgs
above vcm_pre. The replica (32 units of 25/2 um) is fed about 16 nA by four series PMOS from the
preamplifier's 1 uA bias diode. In weak inversion the conductance at zero Vds is the replica current
scaled by the W/L ratio and divided by UT, so it follows the bias current and hardly the corner. The
NMOS sits in the substrate like its replica, so the body effect cancels, and no well of it rides on
vdd. A 1 pF cap_cmim holds the common gate against coupling from out.

The preamplifier's block bench (`signoff sim signoff/spike_channel.toml preamp --corner C`,
schematic) gave low corners of 30.5 Hz (tt), 26.4 Hz (ss_cold) and 36.3 Hz (ff_hot), that is
1.96e-11, 1.7e-11 and 2.3e-11 S with Cf, and an input-referred noise of 2.81, 2.66 and 3.07 uVrms
from 300 Hz to 5 kHz. The block converges by Newton's
method at all three corners.
