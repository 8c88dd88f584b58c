# Layout build: parallel builds deleted each other's temporary files

Seen: the clean-clone CI run on commit 29215ca failed in `signoff run signoff/patina.toml`,
faults section: the fault bandgap_single_q1 reported "the fault's build failed" (make layout,
Error 1), while the other two faults that rebuild the layout passed. The same commit had
passed on an earlier run.

Cause: signoff builds the fault copies at the same time. The kit's PCell library
(sg13g2_pycell_lib), on import, preprocesses its modules into the temporary folder under
fixed names (for example via_stack_code_pre.py) and deletes each file after importing it. Two
imports at once delete each other's files, and one of them stops with FileNotFoundError.
Reproduced by running make layout in three copies at once: 5 of 18 builds failed.

Fix: scripts/layout_bandgap.py gives each build a private temporary folder
(tempfile.tempdir set to a fresh mkdtemp folder, removed at exit) before it imports the kit's
library. After the fix, 30 builds in ten rounds of three at once all passed, and the drawn
GDS is unchanged (XOR of every layer against the previous build is empty).
