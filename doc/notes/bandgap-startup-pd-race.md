# Start-up latch raced out of power-down

In the first cut of the release latch, PD cleared both NOR gates and also cut
the re-arm chain. When PD fell, kick and released both started at 0 V with
their pull-ups turning on together. At tt released won and reached 2.0 V
within 20 ns, before low (charged by the 0.5 uA chain) could reset it, so the
startup bench would have counted two releases. A 16 um2 NMOS gate capacitor on
released did not change the outcome, because it stays depleted below its
threshold and adds little.

The chain is now always on, and power-down cuts it at XMS2, whose gate VREF
the core holds at 0 V. low therefore stays high through power-down, XMA holds
released at 0 V, and kick rises alone when PD falls. The PD release gives one
release at tt, ss_cold and ff_hot (`signoff sim signoff/patina.toml startup -j 2`).
