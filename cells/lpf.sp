.subckt lpf vctrl preset vmid vdd vss
* FILTER
XR vctrl rc vss rppd w=2u l=15.2u b=0                     ; 2.00 kohm at typ (260 ohm/sq + heads)
XC rc vss cap_cmim w=75u l=66.6u m=6                     ; 6 x 7.5 pF = 45.0 pF at typ, top plate on rc
* No drawn C2: Gm's output and the VCO's varactor gates give about 1.2 pF at vctrl (BR-18).
* PRESET SWITCH
* The NMOS carries the 0.6 V level (Vgs 0.54 V even at 1.14 V) and the PMOS helps above it.
* Ron ~0.5 kohm is small against the 2 kohm and vmid source, and the off-leakage stays well
* under 1 nA at 125 C.
XIp presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; preset inverter
XIn presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u
XTn vctrl preset vmid vss sg13_lv_nmos w=2u l=0.13u
XTp vctrl presetb vmid vdd sg13_lv_pmos w=4u l=0.13u
* WIRE LOADS (2 FF + 0.2 FF/UM)
Cw_vctrl vctrl vss 22f   ; 100 um to gm and vco
Cw_preset preset vss 42f ; 200 um from the logic
Cw_vmid vmid vss 42f     ; 200 um from bias
.ends lpf
