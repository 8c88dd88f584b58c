# False high-current operating point above 60 C

Long stacked loads (20 um, added to cut the amplifier offset) left too little
headroom for the PMOS input pair, whose inputs sit near VBE (about 0.5 V when
hot). The pair entered triode and the core found a second, high-current
operating point above 60 C. It showed as a box TC of 354 to 724 ppm/C at tt
and a DC VREF of 1.19 V at ff_hot.

The loads went back to single 10 um devices, and the pair's well is tied to
VDDA, whose body effect raises the pair's threshold and gives it headroom.
