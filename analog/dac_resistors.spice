* DAC resistors
.subckt dac_resistors VSET VOUT VSSA

* Every segment is the same rppd (w 4 um, l 19.9 um, about 1.31 kOhm), so
* FS = 255 * VREF * RL / (k * RSET) = 255 * VREF * 3 / (16 * 50) = 0.956 * VREF,
* which is 1.000 V for the simulated VREF of 1.045 V with k = 16 master units.

* RSET, 50 segments in series
XRS1 VSET set1 VSSA rppd w=4u l=19.9u b=0
XRS2 set1 set2 VSSA rppd w=4u l=19.9u b=0
XRS3 set2 set3 VSSA rppd w=4u l=19.9u b=0
XRS4 set3 set4 VSSA rppd w=4u l=19.9u b=0
XRS5 set4 set5 VSSA rppd w=4u l=19.9u b=0
XRS6 set5 set6 VSSA rppd w=4u l=19.9u b=0
XRS7 set6 set7 VSSA rppd w=4u l=19.9u b=0
XRS8 set7 set8 VSSA rppd w=4u l=19.9u b=0
XRS9 set8 set9 VSSA rppd w=4u l=19.9u b=0
XRS10 set9 set10 VSSA rppd w=4u l=19.9u b=0
XRS11 set10 set11 VSSA rppd w=4u l=19.9u b=0
XRS12 set11 set12 VSSA rppd w=4u l=19.9u b=0
XRS13 set12 set13 VSSA rppd w=4u l=19.9u b=0
XRS14 set13 set14 VSSA rppd w=4u l=19.9u b=0
XRS15 set14 set15 VSSA rppd w=4u l=19.9u b=0
XRS16 set15 set16 VSSA rppd w=4u l=19.9u b=0
XRS17 set16 set17 VSSA rppd w=4u l=19.9u b=0
XRS18 set17 set18 VSSA rppd w=4u l=19.9u b=0
XRS19 set18 set19 VSSA rppd w=4u l=19.9u b=0
XRS20 set19 set20 VSSA rppd w=4u l=19.9u b=0
XRS21 set20 set21 VSSA rppd w=4u l=19.9u b=0
XRS22 set21 set22 VSSA rppd w=4u l=19.9u b=0
XRS23 set22 set23 VSSA rppd w=4u l=19.9u b=0
XRS24 set23 set24 VSSA rppd w=4u l=19.9u b=0
XRS25 set24 set25 VSSA rppd w=4u l=19.9u b=0
XRS26 set25 set26 VSSA rppd w=4u l=19.9u b=0
XRS27 set26 set27 VSSA rppd w=4u l=19.9u b=0
XRS28 set27 set28 VSSA rppd w=4u l=19.9u b=0
XRS29 set28 set29 VSSA rppd w=4u l=19.9u b=0
XRS30 set29 set30 VSSA rppd w=4u l=19.9u b=0
XRS31 set30 set31 VSSA rppd w=4u l=19.9u b=0
XRS32 set31 set32 VSSA rppd w=4u l=19.9u b=0
XRS33 set32 set33 VSSA rppd w=4u l=19.9u b=0
XRS34 set33 set34 VSSA rppd w=4u l=19.9u b=0
XRS35 set34 set35 VSSA rppd w=4u l=19.9u b=0
XRS36 set35 set36 VSSA rppd w=4u l=19.9u b=0
XRS37 set36 set37 VSSA rppd w=4u l=19.9u b=0
XRS38 set37 set38 VSSA rppd w=4u l=19.9u b=0
XRS39 set38 set39 VSSA rppd w=4u l=19.9u b=0
XRS40 set39 set40 VSSA rppd w=4u l=19.9u b=0
XRS41 set40 set41 VSSA rppd w=4u l=19.9u b=0
XRS42 set41 set42 VSSA rppd w=4u l=19.9u b=0
XRS43 set42 set43 VSSA rppd w=4u l=19.9u b=0
XRS44 set43 set44 VSSA rppd w=4u l=19.9u b=0
XRS45 set44 set45 VSSA rppd w=4u l=19.9u b=0
XRS46 set45 set46 VSSA rppd w=4u l=19.9u b=0
XRS47 set46 set47 VSSA rppd w=4u l=19.9u b=0
XRS48 set47 set48 VSSA rppd w=4u l=19.9u b=0
XRS49 set48 set49 VSSA rppd w=4u l=19.9u b=0
XRS50 set49 VSSA VSSA rppd w=4u l=19.9u b=0

* RL, 3 segments in series
XRL1 VOUT load1 VSSA rppd w=4u l=19.9u b=0 $ 3.93 kOhm in all
XRL2 load1 load2 VSSA rppd w=4u l=19.9u b=0
XRL3 load2 VSSA VSSA rppd w=4u l=19.9u b=0

* end dummies
XRD1 VSSA VSSA VSSA rppd w=4u l=19.9u b=0
XRD2 VSSA VSSA VSSA rppd w=4u l=19.9u b=0
.ends dac_resistors
