tspc: tspc2 toggle range (swept ideal clock) and currents of tspc2 at 1.2 GHz
.include header.spice
.include cells.spice
.options method=trap
* d16: an ideal rail-to-rail square (edges 10 % of the period), scaled to the corner's vdd
Vdd2 vdd2 0 {vdd}
Vraw raw 0 PULSE(0 1 0 83p 83p 333p 833p)
Bck d16 0 V=v(raw)*v(vdd2)
Vrst rst 0 0
Xt d16 rst d32 vdd2 0 tspc2
Cl d32 0 5f   ; stand-in for the nov and tspc8 inputs
.control
set num_threads=1
* --- current at 1.2 GHz: 60 input cycles, the last 48 averaged
tran 16p 50n
meas tran i2 avg i(vdd2) from=10n to=50n
let i_tspc2_ua = -i2*1e6
echo "i_tspc2_ua = $&i_tspc2_ua"
* --- sweep: 40 input cycles each; a pass is 15 full-swing d32 periods in input cycles 10..40
setplot const
let f = 1e9
let fmax = 0
let going = 1
while f < 8.01e9
  let T = 1/f
  let tr = 0.1*T
  let pw = 0.4*T
  let ts = T/50
  let tst = 40*T
  alter @vraw[pulse] = [ 0 1 0 $&tr $&tr $&pw $&T ]
  tran $&ts $&tst
  let vd = vecmax(v(vdd2))
  let n = length(time)
  let w = time gt 10*T
  let hi = v(d32) gt 0.8*vd
  let lo = v(d32) lt 0.2*vd
  let ru = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let fd = (lo[1,n-1] - lo[0,n-2]) gt 0.5
  let w1 = w[1,n-1]
  let nr = mean(ru*w1)*(n-1)
  let nf = mean(fd*w1)*(n-1)
  echo "f_ghz $&f nrise $&nr nfall $&nf"
  if nr < 14.5 or nr > 15.5 or nf < 14.5 or nf > 15.5
    let going = 0
  end
  if going > 0.5
    let fmax = f
  end
  destroy $curplot
  let f = f + 0.25e9
end
let fmax_ghz = fmax/1e9
echo "tspc2_fmax_ghz = $&fmax_ghz"
quit
.endc
.end
