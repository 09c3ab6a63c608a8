gm DR-2 bench: large-signal sweep of every code at vctrl 0.2, 0.6, 1.0 V; hold; vctrl limit
* va - vb swept over +-0.8 V around a 0.6 V common mode (va = 0.6 + vd/2, vb = 0.6 - vd/2).
* The output is held by Vo; i(Vo) is the current the cell drives into vctrl.
* Compression is taken about the zero-input current (the offset is printed on its own):
*   comp = 1 - (i(+-0.6) - i(0)) / (Gm0 x +-0.6), Gm0 the slope at zero input.
* Figures: Gm (mS) for every code at vctrl 0.6 V and codes 0, 16, 31 at each vctrl; worst
* compression at +-0.6 V over codes per vctrl; current at +-0.8 V and +-1.0 V at the lowest
* code; code step; offset current at zero input (signed, into vctrl, codes 0 and 31, and the
* worst over codes); Gm and compression at the common modes 0.57 and 0.63 V; supply currents
* (vdd, vcc) at codes 0 and 31 and in standby (vbm at 0 V); input capacitance; Gm bandwidth and
* phase at 6.6 MHz; output capacitance and resistance; hold leakage at the corner's temperature
* and at 125 C; the vctrl step at hold release into the loop filter; the current the cell can
* still source into vctrl at 1.2, 1.26 and 1.32 V with a full-scale input (vctrl limit).
.include header.spice
.include cells.spice
* the cell under design, until it replaces cells/gm.sp (the run folder is runs/<helper>/<name>)
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
* the cell under test has its own supply sources, so that its currents are read alone
Vdd1 vdd1 0 {vdd}
Vcc1 vcc1 0 {vcc}
Vcm cm 0 0.6
Vd d 0 0 ac 0
Ea va0 cm d 0 0.5
Va va0 va 0 ac 0
Eb vb cm d 0 -0.5
* code bits: 0/1 on Vb0..Vb4, scaled to vdd by the E sources
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Ec0 c0 0 b0 0 {vdd}
Ec1 c1 0 b1 0 {vdd}
Ec2 c2 0 b2 0 {vdd}
Ec3 c3 0 b3 0 {vdd}
Ec4 c4 0 b4 0 {vdd}
Vhb hb 0 0
Eh hold 0 hb 0 {vdd}
* vbm as the bias cell makes it: 10 uA into the 2u/1u NMOS unit diode (0 in standby)
Vref vref 0 {vdd}
Ibm vref vbm 10u
XMbm vbm vbm 0 0 sg13_lv_nmos w=2u l=1u
Vo vctrl 0 0.6 ac 0
XG va vb c0 c1 c2 c3 c4 hold vctrl vbm vdd1 vcc1 0 gm
* hold release into the loop filter: a second copy at code 16, va = vb = 0.6 V, vctrl starting at
* 0.6 V on the filter, hold falls at 100 ns; the step of vctrl by 400 ns is printed
Vh2 h2 0 pwl(0 1 100n 1 100.1n 0)
Eh2 hold2 0 h2 0 {vdd}
Vcm2 cm2 0 0.6
XG2 cm2 cm2 0 0 0 0 c4 hold2 vc2 vbm vdd vcc 0 gm
XL2 vc2 0 cm2 vdd 0 lpf
Rdc2 vc2 cm2 10G
.ic v(vc2)=0.6 v(xl2.rc)=0.6

.control
set num_threads=1
set cmax = -1
set stepmax = 0
set stepmin = 1
set offmax = 0
foreach vc 0.2 0.6 1.0
  alter vo dc = $vc
  let k = 0
  set gprev = 0
  set cvc = -1
  set ovc = 0
  while k < 32
    let b0v = k - 2*floor(k/2)
    let b1v = floor(k/2) - 2*floor(k/4)
    let b2v = floor(k/4) - 2*floor(k/8)
    let b3v = floor(k/8) - 2*floor(k/16)
    let b4v = floor(k/16)
    alter vb0 dc = $&b0v
    alter vb1 dc = $&b1v
    alter vb2 dc = $&b2v
    alter vb3 dc = $&b3v
    alter vb4 dc = $&b4v
    dc Vd -0.8 0.8 0.01
    let io = i(vo)
    let g0 = (io[81] - io[79]) / 0.02
    let cp = 1 - (io[140] - io[80]) / (g0 * 0.6)
    let cn = 1 - (io[20] - io[80]) / (g0 * (-0.6))
    let cw = cp
    if cn > cp
      let cw = cn
    end
    if cw > $cvc
      set cvc = "$&cw"
    end
    let ioff = abs(io[80])
    if ioff > $ovc
      set ovc = "$&ioff"
    end
    let gms = g0 * 1000
    let ci = floor(k + 0.5)
    if $vc = 0.6
      echo "gm_ms_c$&ci = $&gms"
    end
    if k = 0
      let isat = io[160]
      if -io[0] < isat
        let isat = -io[0]
      end
      let isatu = isat * 1e6
      echo "i08_c0_ua_vc$vc = $&isatu"
      echo "gm0_ms_vc$vc = $&gms"
      let offs = io[80] * 1e6
      echo "offset_ua_c0_vc$vc = $&offs"
    end
    if k = 16
      echo "gm16_ms_vc$vc = $&gms"
    end
    if k = 31
      echo "gm31_ms_vc$vc = $&gms"
      let offs = io[80] * 1e6
      echo "offset_ua_c31_vc$vc = $&offs"
    end
    if k > 0
      let st = (g0 - $gprev) / $gprev
      if st > $stepmax
        set stepmax = "$&st"
      end
      if st < $stepmin
        set stepmin = "$&st"
      end
    end
    set gprev = "$&g0"
    let k = k + 1
  end
  let cvp = $cvc * 100
  let ovu = $ovc * 1e6
  echo "compr_worst_pct_vc$vc = $&cvp"
  echo "offset_worst_ua_vc$vc = $&ovu"
  if $cvc > $cmax
    set cmax = $cvc
  end
  if $ovc > $offmax
    set offmax = $ovc
  end
end
let cpct = $cmax * 100
echo "compr_worst_pct = $&cpct"
let spct = $stepmax * 100
let smin = $stepmin * 100
echo "step_worst_pct = $&spct"
echo "step_min_pct = $&smin"
let offu = $offmax * 1e6
echo "offset_worst_ua = $&offu"

* current at +-1.0 V at the lowest code (the output is still linear at +-0.8 V)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
foreach vc 0.2 0.6 1.0
  alter vo dc = $vc
  dc Vd -1.0 1.0 2.0
  let i10 = i(vo)
  let isat10 = i10[1]
  if -i10[0] < isat10
    let isat10 = -i10[0]
  end
  let isat10u = isat10 * 1e6
  echo "i10_c0_ua_vc$vc = $&isat10u"
end

* the edges of the input common-mode range, 0.57 and 0.63 V: codes 0 and 31, vctrl 0.6 V
alter vo dc = 0.6
foreach cmv 0.57 0.63
  alter vcm dc = $cmv
  foreach kk 0 31
    let bb = 0
    if $kk = 31
      let bb = 1
    end
    alter vb0 dc = $&bb
    alter vb1 dc = $&bb
    alter vb2 dc = $&bb
    alter vb3 dc = $&bb
    alter vb4 dc = $&bb
    dc Vd -0.8 0.8 0.01
    let io = i(vo)
    let g0 = (io[81] - io[79]) / 0.02
    let cp = 100 * (1 - (io[140] - io[80]) / (g0 * 0.6))
    let cn = 100 * (1 - (io[20] - io[80]) / (g0 * (-0.6)))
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

* supply currents and small-signal figures at codes 0 and 31 (vd = 0, vctrl 0.6 V)
foreach kk 0 31
  let bb = 0
  if $kk = 31
    let bb = 1
  end
  alter vb0 dc = $&bb
  alter vb1 dc = $&bb
  alter vb2 dc = $&bb
  alter vb3 dc = $&bb
  alter vb4 dc = $&bb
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
  let gmag = abs(yo) / g0a
  meas ac f3 when gmag=0.7071
  let f3m = f3 / 1e6
  echo "gm_f3db_mhz_c$kk = $&f3m"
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
* standby: vbm at 0 V, code 31, hold high
alter ibm dc = 0
alter vhb dc = 1
op
let iddsb = -i(vdd1) * 1e9
let iccsb = -i(vcc1) * 1e9
echo "idd_standby_na = $&iddsb"
echo "icc_standby_na = $&iccsb"
alter ibm dc = 10u
alter vhb dc = 0

* vctrl limit: codes 31 and 0, full-scale input (va = vdd, vb = 0), vctrl swept to 1.4 V: the
* current still sourced at 1.2, 1.26 and 1.32 V, and the vctrl where it has fallen to 1 uA
op
let vdh = v(vdd) / 2
let vdf = v(vdd)
alter vcm dc = $&vdh
alter vd dc = $&vdf
foreach kk 31 0
  let bb = 0
  if $kk = 31
    let bb = 1
  end
  alter vb0 dc = $&bb
  alter vb1 dc = $&bb
  alter vb2 dc = $&bb
  alter vb3 dc = $&bb
  alter vb4 dc = $&bb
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

* hold leakage: hold high, inputs at -0.8, 0, +0.8 V, vctrl 0.2 / 0.6 / 1.0 V, code 31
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
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 1
tran 0.1n 400n
meas tran vh0 find v(vc2) at=90n
meas tran vh1 find v(vc2) at=400n
meas tran vhmx max v(vc2) from=100n to=400n
meas tran vhmn min v(vc2) from=100n to=400n
let dvh = (vh1 - vh0) * 1000
let gl = (vhmx - vh0) * 1000
if (vh0 - vhmn) > (vhmx - vh0)
  let gl = (vhmn - vh0) * 1000
end
echo "hold_release_step_mv = $&dvh"
echo "hold_release_peak_mv = $&gl"
let tend = time[length(time)-1] * 1e9
echo "tran_end_ns = $&tend"
alter vhb dc = 1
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
