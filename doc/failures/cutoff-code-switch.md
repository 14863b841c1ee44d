# Cutoff code switches barely on at ss_cold

The cutoff scalers switched each group of units onto the section's tail line with an NMOS whose
gate took the 3.0 V code pin. The tail line sits one PMOS Vsg below vdd (about 2.2 V at ss_cold),
so the switch had under 1 V of Vgs against a threshold raised by its body effect. It conducted the
unit's nanoamperes only in weak inversion, and the node between unit and switch was held by
nanoamperes alone. At ss_cold Newton's method then failed at every cutoff code but 0 and 8, even
from the exact solution of a DC sweep as its nodesets, and the band search had no figure.

Fix: the switches are PMOS with their bulk on vdd, gated by inverted code bits from eight static
inverters. With the tail line near vdd a PMOS switch is fully on. After the change the band bench
converged at every code at tt, ss_cold and ff_hot with no stepping
(`signoff sim signoff/spike_channel.toml band --corner C`).
