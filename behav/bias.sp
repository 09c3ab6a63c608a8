* bias (behavioural): the lines as ideal sources, off in standby.
.subckt bias pd vbt vbr vbm vmid vdd vcc vss
Bvbt vbt vss V = v(pd,vss) > 0.6 ? 0 : 1.0
Bvbr vbr vss V = v(pd,vss) > 0.6 ? 0 : 1.0
Bvbm vbm vss V = v(pd,vss) > 0.6 ? 0 : 0.5
Bvm vmid vss V = 0.6
.ends bias
