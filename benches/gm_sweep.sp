gm: large-signal sweep of every code at vctrl 0.2, 0.6, 1.0 V, hold, vctrl limit
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
* SOURCES
* The cell has its own supplies so that its currents are read alone.
Vdd1 vdd1 0 {vdd}
Vcc1 vcc1 0 {vcc}
Vcm cm 0 0.6
Vd d 0 0 ac 0
Ea va0 cm d 0 0.5
Va va0 va 0 ac 0
Eb vb cm d 0 -0.5
* code bits as 0 or 1, scaled to vdd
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
* vbm as the bias cell makes it: 10 uA into the 2u/1u NMOS unit diode (0 in standby)
Vref vref 0 {vdd}
Ibm vref vbm 10u
XMbm vbm vbm 0 0 sg13_lv_nmos w=2u l=1u
Vo vctrl 0 0.6 ac 0
XG va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd1 vcc1 0 gm
.control
set num_threads=1

* GM, COMPRESSION AND SATURATED CURRENT OF EVERY CODE
* Compression is taken about the zero-input current, at the worst of +-0.6 V and the three vctrl.
* The saturated currents are the least over vctrl at +0.8 V (sourced) and -0.8 V (sunk).
set cmax = -1
set stepmax = 0
set stepmin = 1
set offmax = 0
set gprev = 0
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
  set cw = -1
  set isrc = 1
  set isnk = 1
  foreach vc 0.2 0.6 1.0
    alter vo dc = $vc
    dc Vd -0.8 0.8 0.02
    let io = i(vo)
    let g0 = (io[41] - io[39]) / 0.04
    let cp = 1 - (io[70] - io[40]) / (g0 * 0.6)
    let cn = 1 - (io[10] - io[40]) / (g0 * (-0.6))
    if cp > $cw
      set cw = "$&cp"
    end
    if cn > $cw
      set cw = "$&cn"
    end
    let isv = io[80]
    if isv < $isrc
      set isrc = "$&isv"
    end
    let ikv = -io[0]
    if ikv < $isnk
      set isnk = "$&ikv"
    end
    let ioff = abs(io[40])
    if ioff > $offmax
      set offmax = "$&ioff"
    end
    if $vc = 0.6
      set g06 = "$&g0"
      let offu = io[40] * 1e6
      set off06 = "$&offu"
    end
  end
  let gms = $g06 * 1000
  let cwp = $cw * 100
  let isu = $isrc * 1e6
  let iku = $isnk * 1e6
  echo "gm_ms_c$kk = $&gms"
  echo "compr_pct_c$kk = $&cwp"
  echo "isrc_sat_ua_c$kk = $&isu"
  echo "isnk_sat_ua_c$kk = $&iku"
  echo "offset_ua_c$kk = $off06"
  if $cw > $cmax
    set cmax = $cw
  end
  if $kk > 0
    let st = ($g06 - $gprev) / $gprev
    if st > $stepmax
      set stepmax = "$&st"
    end
    if st < $stepmin
      set stepmin = "$&st"
    end
  end
  set gprev = $g06
  destroy all
end
let cpct = $cmax * 100
echo "compr_worst_pct = $&cpct"
let spct = $stepmax * 100
let smin = $stepmin * 100
echo "step_worst_pct = $&spct"
echo "step_min_pct = $&smin"
let offu = $offmax * 1e6
echo "offset_worst_ua = $&offu"

* COMMON-MODE EDGES
* 0.57 and 0.63 V, codes 0 and 63, vctrl 0.6 V
alter vo dc = 0.6
foreach cmv 0.57 0.63
  alter vcm dc = $cmv
  foreach kk 0 63
    let bb = 0
    if $kk = 63
      let bb = 1
    end
    alter vb0 dc = $&bb
    alter vb1 dc = $&bb
    alter vb2 dc = $&bb
    alter vb3 dc = $&bb
    alter vb4 dc = $&bb
    alter vb5 dc = $&bb
    dc Vd -0.8 0.8 0.02
    let io = i(vo)
    let g0 = (io[41] - io[39]) / 0.04
    let cp = 100 * (1 - (io[70] - io[40]) / (g0 * 0.6))
    let cn = 100 * (1 - (io[10] - io[40]) / (g0 * (-0.6)))
    let cw = cp
    if cn > cp
      let cw = cn
    end
    let gms = g0 * 1000
    if $cmv = 0.57
      echo "cm057_gm_ms_c$kk = $&gms"
      echo "cm057_compr_pct_c$kk = $&cw"
    else
      echo "cm063_gm_ms_c$kk = $&gms"
      echo "cm063_compr_pct_c$kk = $&cw"
    end
  end
end
alter vcm dc = 0.6

* SUPPLY CURRENTS AND SMALL-SIGNAL FIGURES
* vd = 0, vctrl 0.6 V; codes 11 and 49 hold the ends of the needed Gm at typ
foreach kk 0 11 32 49 63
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
  op
  let iddu = -i(vdd1) * 1e6
  let iccu = -i(vcc1) * 1e6
  echo "idd_ua_c$kk = $&iddu"
  echo "icc_ua_c$kk = $&iccu"
  alter vd ac = 1
  ac dec 20 1e5 1e10
  let yo = i(vo)
  let g0a = abs(yo[0])
  let cin = abs(imag(i(va))) / (2 * pi * frequency * 0.5)
  meas ac cin10 find cin at=1e7
  let cinf = cin10 * 1e15
  echo "cin_va_ff_c$kk = $&cinf"
  let ph = 180 / pi * cph(yo)
  meas ac ph66 find ph at=6.6e6
  echo "gm_phase_deg_6m6_c$kk = $&ph66"
  alter vd ac = 0
  alter vo ac = 1
  ac dec 20 1e5 1e10
  let cout = abs(imag(i(vo))) / (2 * pi * frequency)
  meas ac co10 find cout at=1e7
  let coutf = co10 * 1e15
  echo "cout_ff_c$kk = $&coutf"
  let rout = abs(1 / real(i(vo)))
  meas ac ro1 find rout at=1e5
  let routm = ro1 / 1e6
  echo "rout_mohm_c$kk = $&routm"
  alter vo ac = 0
end

* VCTRL LIMIT
* Full-scale input (va = vdd, vb = 0) at codes 63 and 0, vctrl swept to 1.4 V.
op
let vdh = v(vdd) / 2
let vdf = v(vdd)
alter vcm dc = $&vdh
alter vd dc = $&vdf
foreach kk 63 0
  let bb = 0
  if $kk = 63
    let bb = 1
  end
  alter vb0 dc = $&bb
  alter vb1 dc = $&bb
  alter vb2 dc = $&bb
  alter vb3 dc = $&bb
  alter vb4 dc = $&bb
  alter vb5 dc = $&bb
  dc Vo 0.9 1.4 0.005
  let io = i(vo)
  meas dc isrc120 find io at=1.2
  meas dc isrc126 find io at=1.26
  meas dc isrc132 find io at=1.32
  meas dc vlim when io=1e-6
  let a2 = isrc120 * 1e6
  let a3 = isrc126 * 1e6
  let a4 = isrc132 * 1e6
  echo "isrc_ua_vc1p20_c$kk = $&a2"
  echo "isrc_ua_vc1p26_c$kk = $&a3"
  echo "isrc_ua_vc1p32_c$kk = $&a4"
  echo "vctrl_at_1ua_v_c$kk = $&vlim"
end
alter vd dc = 0
alter vcm dc = 0.6

* HOLD LEAKAGE
* inputs at -0.8, 0, +0.8 V, vctrl 0.2 to 1.0 V, code 63
alter vhb dc = 1
set lkmax = 0
foreach vdv -0.8 0 0.8
  alter vd dc = $vdv
  dc Vo 0.2 1.0 0.4
  let lk = abs(i(vo))
  let lkm = vecmax(lk)
  if lkm > $lkmax
    set lkmax = "$&lkm"
  end
end
let lkna = $lkmax * 1e9
echo "hold_leak_na = $&lkna"
alter vhb dc = 0
alter vd dc = 0
alter vo dc = 0.6

* HOLD LEAKAGE AT 125 C
alter vhb dc = 1
alter vb0 dc = 1
alter vb4 dc = 1
alter vb1 dc = 1
alter vb2 dc = 1
alter vb3 dc = 1
alter vb5 dc = 1
option temp=125
set lkmax = 0
foreach vdv -0.8 0 0.8
  alter vd dc = $vdv
  dc Vo 0.2 1.0 0.4
  let lk = abs(i(vo))
  let lkm = vecmax(lk)
  if lkm > $lkmax
    set lkmax = "$&lkm"
  end
end
let lkna = $lkmax * 1e9
echo "hold_leak_125c_na = $&lkna"
quit
.endc
.end
