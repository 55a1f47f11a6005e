.subckt dev_a d g s b
M1 d g s b core_model l=1 w=1
