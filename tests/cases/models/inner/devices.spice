.param inner_width=1
.subckt dev_a d g s b mult=1
+ w=1 l=0.15
X1 d g s b dev_core w={w}
+ l={l}
.ends dev_a
.subckt dev_b d g s b
M1 d g s b core_model l=1 w=1
.ends
.param inner_after=2
.subckt dev_core d g s b w=1 l=1
M1 d g s b core_model l={l} w={w}
.model core_model nmos level=1
.ends
