* cmp (behavioural): out high when va - vb is above zero; pd is not modelled.
.subckt cmp va vb stb hold_ref pd out ref_sign vdd vss
Bo out vss V = v(vdd) * (v(va,vb) > 0 ? 1 : 0)
Bs ref_sign vss V = 0
.ends cmp
