# Reference loop bench stalled at ss_cold

In the CI run the loop_reference bench at ss_cold (-40 C, 3.0 V) spent more
than half an hour in its first operating point, after dynamic gmin stepping,
with ngspice's default sparse solver. The same deck with `.option klu` found
the operating point in 4.8 s and finished both AC runs and the step
transient in about 3 minutes, with pm_deg 83.3 and no overshoot (scratch run of
the CI deck).

The bench now sets KLU.
