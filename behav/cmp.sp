* cmp (behavioural): out high when va - vb is above zero, polr follows pol untimed; pd is not modelled.
.subckt cmp va vb stb pol hold_ref pd out ref_sign polr vdd vss
Bo out vss V = v(vdd) * (v(va,vb) > 0 ? 1 : 0)
Bs ref_sign vss V = 0
Bp polr vss V = v(pol)
.ends cmp
