gm_fit: Gm's large-signal current per code, output range, output capacitance and hold leakage
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}

* BIAS CELL AND INPUTS
Vpd pd 0 0
Xbias pd vbt vbr vbm vmid vdd vcc 0 bias
Vcm cm 0 {vdd/2}
Vd d 0 0
Ea va cm d 0 0.5
Eb vb cm d 0 -0.5
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Ec0 c0 0 b0 0 {vdd}
Ec1 c1 0 b1 0 {vdd}
Ec2 c2 0 b2 0 {vdd}
Ec3 c3 0 b3 0 {vdd}
Ec4 c4 0 b4 0 {vdd}
Ec5 c5 0 b5 0 {vdd}
Vhb hb 0 0
Eh hold 0 hb 0 {vdd}
Vo vctrl 0 0.6 ac 0
XG va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd vcc 0 gm

.control
set num_threads=1
set numdgt=8

* CURRENT INTO VCTRL PER CODE (uA), va - vb from -0.8 to 0.8 V, vctrl 0.6 V
foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let b0v = $kk - 2*floor($kk/2)
  let b1v = floor($kk/2) - 2*floor($kk/4)
  let b2v = floor($kk/4) - 2*floor($kk/8)
  let b3v = floor($kk/8) - 2*floor($kk/16)
  let b4v = floor($kk/16) - 2*floor($kk/32)
  let b5v = floor($kk/32)
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  alter vb3 dc = $&b3v
  alter vb4 dc = $&b4v
  alter vb5 dc = $&b5v
  dc Vd -0.8 0.8 0.1
  let iu = i(vo) * 1e6
  echo row_current_c$kk $&iu
  destroy all
end

* CURRENT INTO VCTRL AT ZERO INPUT PER CODE (uA), vctrl 0.2 TO 1.0 V
alter vd dc = 0
foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let b0v = $kk - 2*floor($kk/2)
  let b1v = floor($kk/2) - 2*floor($kk/4)
  let b2v = floor($kk/4) - 2*floor($kk/8)
  let b3v = floor($kk/8) - 2*floor($kk/16)
  let b4v = floor($kk/16) - 2*floor($kk/32)
  let b5v = floor($kk/32)
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  alter vb3 dc = $&b3v
  alter vb4 dc = $&b4v
  alter vb5 dc = $&b5v
  dc Vo 0.2 1.0 0.1
  let iu = i(vo) * 1e6
  echo row_offset_c$kk $&iu
  destroy all
end

* OUTPUT RANGE AT CODES 0 AND 63, FULL INPUT EACH WAY, vctrl 0 TO vdd
foreach kk 0 63
  let bb = floor($kk/63)
  alter vb0 dc = $&bb
  alter vb1 dc = $&bb
  alter vb2 dc = $&bb
  alter vb3 dc = $&bb
  alter vb4 dc = $&bb
  alter vb5 dc = $&bb
  alter vd dc = 0.8
  dc Vo 0 1.2 0.02
  let iu = i(vo) * 1e6
  echo row_source_c$kk $&iu
  destroy all
  alter vd dc = -0.8
  dc Vo 0 1.2 0.02
  let iu = i(vo) * 1e6
  echo row_sink_c$kk $&iu
  destroy all
end
alter vd dc = 0
alter vo dc = 0.6

* OUTPUT CAPACITANCE AT 10 MHZ, CODES 0, 32 AND 63
foreach kk 0 32 63
  let bb = floor($kk/63)
  let b5v = floor($kk/32)
  alter vb0 dc = $&bb
  alter vb1 dc = $&bb
  alter vb2 dc = $&bb
  alter vb3 dc = $&bb
  alter vb4 dc = $&bb
  alter vb5 dc = $&b5v
  alter vo ac = 1
  ac lin 1 1e7 1e7
  let cf = abs(imag(i(vo))) / (2 * pi * 1e7) * 1e15
  echo cout_ff_c$kk = $&cf
  alter vo ac = 0
  destroy all
end

* HOLD LEAKAGE AT CODE 63 (nA), vctrl 0.2 TO 1.0 V, va - vb at -0.8, 0 and 0.8 V
alter vhb dc = 1
foreach vdv -0.8 0 0.8
  alter vd dc = $vdv
  dc Vo 0.2 1.0 0.1
  let ln = i(vo) * 1e9
  echo row_hold_leak_$vdv $&ln
  destroy all
end
quit
.endc
.end
