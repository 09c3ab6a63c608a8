gm_pole: Gm's lag and output conductance per code at zero input, vctrl at vmid
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}

* BIAS CELL AND INPUTS
Vpd pd 0 0
Xbias pd vbt vbr vbm vmid vdd vcc 0 bias
Vcm cm 0 {vdd/2}
Vd d 0 0 ac 0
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
Vhold hold 0 0
Vo vctrl 0 0.6 ac 0
XG va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd vcc 0 gm

.control
set num_threads=1
set numdgt=8
* Per code: the current into vctrl per volt of va - vb at 10 MHz (its phase is Gm's lag), and
* the output conductance as Re of the output admittance at 10 kHz, where Gm's own capacitance
* adds only an imaginary part.
let yre = vector(64)
let yim = vector(64)
let gouts = vector(64)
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
  alter vd ac = 1
  alter vo ac = 0
  ac lin 1 1e7 1e7
  let yre[$kk] = real(i(vo)) * 1e6
  let yim[$kk] = imag(i(vo)) * 1e6
  destroy all
  alter vd ac = 0
  alter vo ac = 1
  ac lin 1 1e4 1e4
  let gouts[$kk] = -real(i(vo)) * 1e6
  destroy all
end
alter vd ac = 0
alter vo ac = 0
echo row_y_re_us $&yre
echo row_y_im_us $&yim
echo row_gout_us $&gouts
quit
.endc
.end
