# Model agreement judged on a signed difference

The model_fullscale row holds model.fs_delta_mv to a lone maximum of 3 mV.
A scratch command bench that printed `fs_delta_mv = -1` was judged met
(`signoff sim ... model --corner tt`, "met on the schematic: -1 mV (at most
3)"), because signoff takes a command's figures as printed and applies no
check on the sign. A difference taken as model minus transistors would
therefore pass a model that reads 10 mV low.

The model bench now prints fs_delta_mv as the magnitude of the difference,
and the signed value as fs_model_minus_transistors_mv, which no row judges.

Note that signoff also takes any `name=value` line of a command's output as a
figure. The same scratch bench printed its environment, and every variable
appeared in the figure list. The model bench prints its progress on lines
that begin with `model:` and hold no equals sign.
