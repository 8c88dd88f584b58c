# Start check read the current of the PD edge

The first function run printed no figure: the check before the release found
22 uA in VDDA, although the macro drew 5.5 nA 0.1 us earlier. The check took
the last sample before PD crossed half of VDDD, when the shifters had already
started to switch on the PD edge.

The start conditions are now judged 0.1 us before the crossing
(`measure/wholecircuit.py`), with tests for a current spike inside and outside
that margin.
