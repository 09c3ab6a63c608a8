* lpf: loop filter at vctrl. Series R (rppd, 2 kohm) + C (cap_cmim, 45 pF) to vss, C2 (cap_cmim,
* 0.3 pF) to vss; preset high ties vctrl to vmid through a transmission gate.
* The gm output adds 0.13-0.41 pF at vctrl (code and corner), so C2 is kept at 0.3 pF to leave
* the total shunt capacitance near the plan's 0.5 pF (the VCO input adds its own).
.subckt lpf vctrl preset vmid vdd vss
XR vctrl rc vss rppd w=2u l=15.2u b=0                     ; 2.00 kohm at typ (260 ohm/sq + heads)
XC rc vss cap_cmim w=75u l=66.6u m=6                     ; 6 x 7.5 pF = 45.0 pF at typ, top plate on rc
XC2 vctrl vss cap_cmim w=14u l=14u                       ; 0.30 pF ripple capacitor
* preset switch: NMOS carries the 0.6 V level (Vgs 0.54 V even at 1.14 V), PMOS helps above it;
* L = 0.13u; Ron ~0.5 kohm at 0.6 V, small against the 2 kohm + vmid source already in the path,
* and off-leakage stays well under 1 nA at 125 C
XIp presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; preset inverter
XIn presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u
XTn vctrl preset vmid vss sg13_lv_nmos w=2u l=0.13u
XTp vctrl presetb vmid vdd sg13_lv_pmos w=4u l=0.13u
* wire loads (2 fF + 0.2 fF/um of planned run)
Cw_vctrl vctrl vss 22f   ; 100 um to gm and vco
Cw_preset preset vss 42f ; 200 um from the logic
Cw_vmid vmid vss 42f     ; 200 um from bias
.ends lpf
