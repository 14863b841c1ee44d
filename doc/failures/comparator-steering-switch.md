# Comparator operating point failed with both steering switches on the output

In the first comparator, the vcm-side switch of the 40 nA hysteresis sink had its gate on a
rail-to-rail logic level. The comparator's own bench then had no operating point at tt once vcm
came through its 356 kohm reference.

Cause, as far as it was traced: with both switches driven by logic, there are states in which
neither conducts, so the sink has no path. The solver did not recover from such states. The
mechanism was not examined further.

Fix: the vcm-side switch has its gate on a fixed level (hgate, about 1.36 V, one NMOS gate-source
voltage above the sink mirror) in place of the output. The sink always has that path, and the
ith-side switch, driven by the output, takes the current over when the output is high because
its gate then sits far above hgate. The trips at codes 0, 8 and 15 and the 1.5 mV hysteresis were
kept. The whole channel still needs the pseudo-transient operating point described in the note
on the operating point.
