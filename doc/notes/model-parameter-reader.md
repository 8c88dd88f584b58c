# Model parameter reader: associative arrays and trailing text

Seen: the first build of model/patina_ref.sv stopped in Icarus 13 with "Type names are not
valid expressions here" and "has no method exists(...)". The reader kept the names it had
read in an associative array (`bit seen [string]`), which Icarus does not support.

Seen while probing the reader: `$sscanf(line, "%s %f", ...)` read the line `gain 0.95x` as
0.95 and returned 2, so a garbled value would have been taken as a number.

Fix: the reader matches each name against a fixed list and marks it in a bit vector. It scans
a third field as well (`"%s %f %s"`), and any line other than a comment or a blank that does
not give exactly a name and a number stops the run. So do an unknown name, a name given
twice, a missing name and a seed that is not a whole number. tests/test_model.py holds each
of these cases, with the error text it must print.
