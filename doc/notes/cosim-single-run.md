# Co-simulated sequencer ran only once a session

The first wake-up bench took the DC final value from an operating point and
then ran the transient in the same ngspice session. The second analysis found
"This VVP simulation has already run and can not be reused", the d_cosim
instance lost its ports, and signoff voided the run. Leaving the sequencer out
of the operating point with `.if` and bringing it back with alterparam and
reset worked, but the operating point of the active top stalls in the cold.

The wake-up bench now runs one transient only and takes its final value from
the settled end of the run (see the design review, R1 and C1).
