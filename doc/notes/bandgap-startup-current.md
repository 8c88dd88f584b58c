# Start-up sense branch drew 3 uA

One hv PMOS of W 0.3 um and L 10 um as the always-on sense pull-up passed
3 uA at tt. 10 um is the longest channel that the PCell draws, so a longer
single device was not an option.

The pull-up is now six 10 um devices in series, which pass 0.5 uA at tt.
