# alterparam with a parameter expression failed after reset

`alterparam p0={vdd}` after `reset` worked in a scratch deck but failed in the
run that signoff makes, where the expression could not be resolved. The startup
bench now reads the supply value from the operating point and passes it to
`alterparam` as a number.
