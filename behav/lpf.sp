* lpf (behavioural): the planned R, C, C2 and an ideal preset switch.
.subckt lpf vctrl preset vmid vdd vss
R1 vctrl n1 2k
C1 n1 vss 45p
C2 vctrl vss 0.4p
S1 vctrl vmid preset vss sw
.model sw sw(vt=0.6 vh=0.01 ron=500 roff=1e14)
.ends lpf
