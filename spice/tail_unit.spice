* tail unit

* one finger of the tail master; every device whose gate sits on vbt is a whole number of these
* fingers, its diffusion in stripes of 0.29 um by the finger width
.param tail_unit_w=16 tail_unit_l=4
.param tail_unit_stripe={0.29*tail_unit_w} tail_unit_perimeter={2*(tail_unit_w+0.29)}

* devices of several fingers take their gate width as pd and ps, which the kit's bsim4 (permod 1)
* reads as no sidewall off the gate

* ngspice in hsa mode, as signoff runs it, bins a size written as an expression with a tolerance,
* so at a bin edge of the kit (l of 4 um or 8 um) these fingers take the shorter bin where a literal
* size takes the longer one; the two agree at tt and differ by 8 to 19 uv of threshold at ss and ff
