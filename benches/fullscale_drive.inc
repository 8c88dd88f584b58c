* Full-scale drive: the whole-circuit harness without the sequencer

.param sequencer=0 cornered_ramp=1

* PD held for 5 us after the supply ramp, EN raised 1 us after its release
vpd pd_in 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
ven en_in 0 pwl(0 0 {release+1u} 0 {release+1u+1n} {vddd})

* code 255, and 0 from code_step
* The full-scale bench holds code 255 to its end. The model bench steps to
* code 0 after the full-scale window to read the output's settling.
.param code_step=1
vcode0 code_in0 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
vcode1 code_in1 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
vcode2 code_in2 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
vcode3 code_in3 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
vcode4 code_in4 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
vcode5 code_in5 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
vcode6 code_in6 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
vcode7 code_in7 0 pwl(0 {vddd} {code_step} {vddd} {code_step+1n} 0)
