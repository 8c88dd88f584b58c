# Model bench

The model bench fits the real-number model's parameters at each corner from
a bandgap sweep and a run of the analog top at 27 C, writes the corner's
parameter file in the run folder, runs the model in Icarus on that file, and
compares the model's full scale with the transistors' own at -40, 27 and
125 C. It is a command bench (`python3 -m measure.model_bench`) whose decks
include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the bandgap core is the
extracted one, as in the other benches.

| Run | Deck | What it gives |
|---|---|---|
| bandgap with its bias loads, powered up at 27 C, then `.dc temp` out to -40 and to 125 C from that state | benches/model_bandgap.sp, on benches/bandgap_powerup.inc | VREF cubic in (T - 27 C) |
| analog top at code 255 and 27 C, the full-scale bench's cornered supply ramp, PD released at 7 us, EN at 8 us, code 0 from 17 us, 18.5 us in all | benches/model_fullscale.sp | VOUT and VREF over the microsecond before the code step, gain = FS/VREF, and the VREF and VOUT time constants |
| the same power-up of the top at -40 C and at 125 C, 17 us at code 255 | benches/model_fullscale.sp | transistor VOUT at code 255 at both ends, which the fit never sees |
| model probe in Icarus (tb/patina_ref_probe_tb.sv) on the written file | | model VOUT at code 255 and 27 C |
| model sweep in Icarus (tb/patina_ref_sweep_tb.sv) on the written file | | model VOUT at code 255 at -40 and 125 C |

Each of the top's three runs is judged as the fullscale bench judges its
own: the start-up cell must release exactly once, VREF must hold within 1%
over the last 2 us, and the last two one-microsecond means of VOUT must
agree within 0.4 mV. The cubic must stay within 1 mV of every point of the
sweep, and the gain must lie between 0.5 and 1.5. A run that fails any of
these, or an ngspice log with an error, a time step too small or an aborted
analysis, gives no figure and exits with code 1.

The parameter file takes the cubic, the gain and both time constants from
these runs. The unit sigma and the model's mismatch seed are kept from
model/params/tt.txt at every corner, since a corner run carries no mismatch,
and the file says so.

## Figures

| Figure | Meaning |
|---|---|
| fs_v | transistor full scale at code 255 and 27 C |
| fs_m40_v, fs_125_v | transistor full scale at -40 and 125 C |
| fs_model_v, fs_model_m40_v, fs_model_125_v | model VOUT at code 255 at 27, -40 and 125 C |
| fs_delta_m40_mv, fs_delta_27_mv, fs_delta_125_mv | magnitude of the model's full scale minus the transistors' at each temperature |
| fs_delta_mv | the largest of the three, which model_fullscale judges |
| fs_model_minus_transistors_mv | the difference with its sign, at the temperature of fs_delta_mv |
| gain | FS/VREF of the top's run at 27 C |
| vref_v, vref_model_v | VREF of the top's run and of the model at 27 C |
| fit_residual_uv | largest residual of the cubic |

## Results of the first cut

These figures predate the comparison at -40 and 125 C, which
doc/notes/model-bench-temperatures.md gives.

`signoff sim CONFIG model --corner C -j 1`, with the model bench added to a
copy of signoff/patina.toml:

| Corner | vref_c0 (V) | vref_v (V) | gain | fs_v (V) | fs_model_v (V) | fs_delta_mv | Residual (uV) |
|---|---|---|---|---|---|---|---|
| tt | 1.045344 | 1.044855 | 0.956287 | 0.999182 | 0.999761 | 0.58 | 65 |
| ss_cold | 1.050899 | 1.050315 | 0.956275 | 1.004390 | 1.005061 | 0.67 | 72 |
| ff_hot | 1.041880 | 1.041478 | 0.956297 | 0.995962 | 0.996459 | 0.50 | 57 |

Two terms make up the difference. VREF of the bandgap alone at 27 C lies
about 0.5 mV above VREF at the end of the top's run, which gives 0.47 mV at
tt through the gain. VREF in the top still rises by about 55 uV/us at 17 us,
and its bias taps carry the top's loads. The model's own draw of the unit
errors (seed 1, 0.36% a unit) adds 0.11 mV at code 255.

## Cost

A corner takes about 2 CPU-minutes on one core (119 s at tt, 133 s at
ss_cold, 111 s at ff_hot): 12 s for the bandgap sweep, about 100 s for the
top's three runs, and about 2 s for Icarus. As in the fullscale bench, most
of a top run goes into the VDDA ramp with its corners every 10 ns, and into
the microsecond after the PD release and the one after EN. The runs at the
ends stop at 17 us, before the code step, since their settling is not fitted.

## Limits of this cut

The bandgap sweep reads the core alone with its bias taps on diode loads, not
the top, because an operating point of the whole top stalls in the cold (see
the note on the top's operating point), so each temperature of the top is a
power-up of its own. The probes name the nodes of the extracted core
(xstart_released), so a run with --schematic stops on them.

## Time constants from the bench's own run

The model bench took the VREF and VOUT time constants of the typical corner
from the startup and wakeup benches and kept them at every corner. Its
full-scale run now steps the code from 255 to 0 at 17 us, 1.5 us before its
end, after the window that sets the gain, and the bench fits both time
constants at each corner from that run: VREF's from the PD release until it
stays within 1% of its final value, and VOUT's from the code step until it
stays within 0.5 LSB, each over the log of the step in bands. At tt they read
287 ns and 9.65 ns (`signoff sim signoff/patina.toml model --corner tt`,
build/x_model), against 371 ns and 9.30 ns from the startup and wakeup
benches, whose triggers differ. The unit sigma is still the typical corner's.
