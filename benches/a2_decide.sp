a2_cmp sequence: follower settling, decisions, threshold and supply current

.param vcm=1.5 half=3.9m big=0.5 full=1.05 vsign=half
.csparam vdd_c={vdd}
.csparam half_c={half}

* SUPPLIES
VDDA vdda 0 pwl(0 0 100n {vdd})
VBENCH vbench 0 pwl(0 0 100n {vdd})

* VCM FROM THE BENCH
VCMSRC vcmsrc 0 pwl(0 0 100n {vcm})
RCM vcmsrc vcm 100
CCM vcm 0 1n

* BIAS SINK
IREF vbench nref 10u
RREF vbench nref 10meg
XNREF nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
XNSINK ib nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* A1 OUTPUT STAND-IN
* Four conversions start 12 us apart from 1 us. The first is a sign test at
* vsign, and the others hold Vx at -half, -full and +full, with 0.5 LSB trials
* placed right after full-swing decisions of either sign. Each move starts
* 15 ns after its clock edge and ramps over 20 ns.
VO1SRC o1src 0 pwl(
+ 0n 0 100n {vcm} 1515n {vcm} 1535n {vcm+vsign} 2015n {vcm+vsign} 2035n {vcm} 4015n {vcm}
+ 4035n {vcm} 5015n {vcm} 5035n {vcm} 6015n {vcm} 6035n {vcm} 7015n {vcm}
+ 7035n {vcm} 8015n {vcm} 8035n {vcm} 9015n {vcm} 9035n {vcm} 10015n {vcm}
+ 10035n {vcm} 11015n {vcm} 11035n {vcm} 13515n {vcm} 13535n {vcm-half} 14015n {vcm-half}
+ 14035n {vcm} 16015n {vcm} 16035n {vcm-big} 17015n {vcm-big} 17035n {vcm-half+half} 18015n {vcm-half+half}
+ 18035n {vcm+big} 19015n {vcm+big} 19035n {vcm-half-half} 20015n {vcm-half-half} 20035n {vcm-big} 21015n {vcm-big}
+ 21035n {vcm-half+half} 22015n {vcm-half+half} 22035n {vcm+big} 23015n {vcm+big} 23035n {vcm} 25515n {vcm}
+ 25535n {vcm-full} 26015n {vcm-full} 26035n {vcm} 28015n {vcm} 28035n {vcm-full-half} 29015n {vcm-full-half}
+ 29035n {vcm} 30015n {vcm} 30035n {vcm-full+half} 31015n {vcm-full+half} 31035n {vcm-full-half} 32015n {vcm-full-half}
+ 32035n {vcm-full+half} 33015n {vcm-full+half} 33035n {vcm} 34015n {vcm} 34035n {vcm-full-half} 35015n {vcm-full-half}
+ 35035n {vcm} 37515n {vcm} 37535n {vcm+full} 38015n {vcm+full} 38035n {vcm} 40015n {vcm}
+ 40035n {vcm+full+half} 41015n {vcm+full+half} 41035n {vcm} 42015n {vcm} 42035n {vcm+full-half} 43015n {vcm+full-half}
+ 43035n {vcm+full+half} 44015n {vcm+full+half} 44035n {vcm+full-half} 45015n {vcm+full-half} 45035n {vcm} 46015n {vcm}
+ 46035n {vcm+full+half} 47015n {vcm+full+half} 47035n {vcm})
RO1 o1src o1 2k
CO1 o1 0 3p

* SWITCH DRIVES
* Early-shifter shape: opening edges start 2 ns after the clock edge and
* closing edges 12 ns after it, each 2 ns long.
VHOLD hold 0 pwl(
+ 0n 0 100n {vdd} 2002n {vdd} 2004n 0 11012n 0 11014n {vdd}
+ 14002n {vdd} 14004n 0 23012n 0 23014n {vdd} 26002n {vdd} 26004n 0
+ 35012n 0 35014n {vdd} 38002n {vdd} 38004n 0 47012n 0 47014n {vdd})
VHOLDB hold_b 0 pwl(
+ 0n 0 100n 0 2002n 0 2004n {vdd} 11012n {vdd} 11014n 0
+ 14002n 0 14004n {vdd} 23012n {vdd} 23014n 0 26002n 0 26004n {vdd}
+ 35012n {vdd} 35014n 0 38002n 0 38004n {vdd} 47012n {vdd} 47014n 0)
VCC cc 0 pwl(
+ 0n 0 100n {vdd} 2502n {vdd} 2504n 0 11012n 0 11014n {vdd}
+ 14502n {vdd} 14504n 0 23012n 0 23014n {vdd} 26502n {vdd} 26504n 0
+ 35012n 0 35014n {vdd} 38502n {vdd} 38504n 0 47012n 0 47014n {vdd})
VCCB cc_b 0 pwl(
+ 0n 0 100n 0 2502n 0 2504n {vdd} 11012n {vdd} 11014n 0
+ 14502n 0 14504n {vdd} 23012n {vdd} 23014n 0 26502n 0 26504n {vdd}
+ 35012n {vdd} 35014n 0 38502n 0 38504n {vdd} 47012n {vdd} 47014n 0)
VCLAMP clamp 0 pwl(
+ 0n 0 100n 0 2012n 0 2014n {vdd} 2502n {vdd} 2504n 0
+ 3012n 0 3014n {vdd} 4502n {vdd} 4504n 0 5012n 0 5014n {vdd}
+ 5502n {vdd} 5504n 0 6012n 0 6014n {vdd} 6502n {vdd} 6504n 0
+ 7012n 0 7014n {vdd} 7502n {vdd} 7504n 0 8012n 0 8014n {vdd}
+ 8502n {vdd} 8504n 0 9012n 0 9014n {vdd} 9502n {vdd} 9504n 0
+ 10012n 0 10014n {vdd} 10502n {vdd} 10504n 0 14012n 0 14014n {vdd}
+ 14502n {vdd} 14504n 0 15012n 0 15014n {vdd} 16502n {vdd} 16504n 0
+ 17012n 0 17014n {vdd} 17502n {vdd} 17504n 0 18012n 0 18014n {vdd}
+ 18502n {vdd} 18504n 0 19012n 0 19014n {vdd} 19502n {vdd} 19504n 0
+ 20012n 0 20014n {vdd} 20502n {vdd} 20504n 0 21012n 0 21014n {vdd}
+ 21502n {vdd} 21504n 0 22012n 0 22014n {vdd} 22502n {vdd} 22504n 0
+ 26012n 0 26014n {vdd} 26502n {vdd} 26504n 0 27012n 0 27014n {vdd}
+ 28502n {vdd} 28504n 0 29012n 0 29014n {vdd} 29502n {vdd} 29504n 0
+ 30012n 0 30014n {vdd} 30502n {vdd} 30504n 0 31012n 0 31014n {vdd}
+ 31502n {vdd} 31504n 0 32012n 0 32014n {vdd} 32502n {vdd} 32504n 0
+ 33012n 0 33014n {vdd} 33502n {vdd} 33504n 0 34012n 0 34014n {vdd}
+ 34502n {vdd} 34504n 0 38012n 0 38014n {vdd} 38502n {vdd} 38504n 0
+ 39012n 0 39014n {vdd} 40502n {vdd} 40504n 0 41012n 0 41014n {vdd}
+ 41502n {vdd} 41504n 0 42012n 0 42014n {vdd} 42502n {vdd} 42504n 0
+ 43012n 0 43014n {vdd} 43502n {vdd} 43504n 0 44012n 0 44014n {vdd}
+ 44502n {vdd} 44504n 0 45012n 0 45014n {vdd} 45502n {vdd} 45504n 0
+ 46012n 0 46014n {vdd} 46502n {vdd} 46504n 0)
VCLAMPB clamp_b 0 pwl(
+ 0n 0 100n {vdd} 2012n {vdd} 2014n 0 2502n 0 2504n {vdd}
+ 3012n {vdd} 3014n 0 4502n 0 4504n {vdd} 5012n {vdd} 5014n 0
+ 5502n 0 5504n {vdd} 6012n {vdd} 6014n 0 6502n 0 6504n {vdd}
+ 7012n {vdd} 7014n 0 7502n 0 7504n {vdd} 8012n {vdd} 8014n 0
+ 8502n 0 8504n {vdd} 9012n {vdd} 9014n 0 9502n 0 9504n {vdd}
+ 10012n {vdd} 10014n 0 10502n 0 10504n {vdd} 14012n {vdd} 14014n 0
+ 14502n 0 14504n {vdd} 15012n {vdd} 15014n 0 16502n 0 16504n {vdd}
+ 17012n {vdd} 17014n 0 17502n 0 17504n {vdd} 18012n {vdd} 18014n 0
+ 18502n 0 18504n {vdd} 19012n {vdd} 19014n 0 19502n 0 19504n {vdd}
+ 20012n {vdd} 20014n 0 20502n 0 20504n {vdd} 21012n {vdd} 21014n 0
+ 21502n 0 21504n {vdd} 22012n {vdd} 22014n 0 22502n 0 22504n {vdd}
+ 26012n {vdd} 26014n 0 26502n 0 26504n {vdd} 27012n {vdd} 27014n 0
+ 28502n 0 28504n {vdd} 29012n {vdd} 29014n 0 29502n 0 29504n {vdd}
+ 30012n {vdd} 30014n 0 30502n 0 30504n {vdd} 31012n {vdd} 31014n 0
+ 31502n 0 31504n {vdd} 32012n {vdd} 32014n 0 32502n 0 32504n {vdd}
+ 33012n {vdd} 33014n 0 33502n 0 33504n {vdd} 34012n {vdd} 34014n 0
+ 34502n 0 34504n {vdd} 38012n {vdd} 38014n 0 38502n 0 38504n {vdd}
+ 39012n {vdd} 39014n 0 40502n 0 40504n {vdd} 41012n {vdd} 41014n 0
+ 41502n 0 41504n {vdd} 42012n {vdd} 42014n 0 42502n 0 42504n {vdd}
+ 43012n {vdd} 43014n 0 43502n 0 43504n {vdd} 44012n {vdd} 44014n 0
+ 44502n 0 44504n {vdd} 45012n {vdd} 45014n 0 45502n 0 45504n {vdd}
+ 46012n {vdd} 46014n 0 46502n 0 46504n {vdd})

* NEXT STAGE
VLOGIC vlogic 0 pwl(0 0 100n {vddd})
XDOWN out lsout vlogic vbench 0 ls_down

XDUT o1 vcm out hold hold_b cc cc_b clamp clamp_b ib vdda 0 a2_cmp

.control
set num_threads=1
save out o1 xdut.inn xdut.inp vdda#branch
tran 0.5n 48u

* SUPPLY CURRENT
meas tran idda_avg avg i(VDDA) from=1u to=48u
let idda_ua = -idda_avg*1e6

* FOLLOWER SETTLING
* The stored voltage O1 - INN is compared with its value at the hold, taking
* INN from just before the step, after at least 1.5 us of follower time. A
* hold that is still more than 0.4 mV out reads as 1000 ns.
let settle_ns = 0
let n = 2
while n <= 3
  let tref = 1u + n*12u + 510n
  let tstep = 1u + n*12u + 515n
  let thold = 1u + n*12u + 1001n
  meas tran inn_ref find v(xdut.inn) at=$&tref
  meas tran o1_hold find v(o1) at=$&thold
  let err = abs(v(o1) - v(xdut.inn) - o1_hold + inn_ref)
  meas tran err_hold find err at=$&thold
  meas tran t_last when err=0.4m cross=last from=$&tstep to=$&thold
  let settle = (t_last - tstep)*1e9
  if err_hold > 0.4m
    let settle = 1000
  end
  if settle > settle_ns
    let settle_ns = settle
  end
  let n = n + 1
end

* DECISIONS
* Expected decision and 0.5 LSB flag for ZERO and BIT6 to BIT0 of each
* conversion. A decision is done once OUT is within 10% of its rail.
compose expect values 1 1 1 1 1 1 1 1 0 1 0 0 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 1 0
compose small values 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 0 1 0 1 1 1 0 1 0 1 0 1 1 1 0 1
let high = v(out) gt 0.9*vdd_c
let low = v(out) lt 0.1*vdd_c
let t_decide_ns = 0
let wrong = 0
let i = 0
while i < 32
  let n = floor(i/8)
  let k = i - 8*n
  let trelease = 1u + n*12u + (k + 2)*1u + 502n
  let tend = 1u + n*12u + (k + 3)*1u
  if k = 0
    let trelease = 1u + n*12u + 1502n
    let tend = 1u + n*12u + 2u
  end
  if expect[i] = 1
    meas tran t_held integ high from=$&trelease to=$&tend
  else
    meas tran t_held integ low from=$&trelease to=$&tend
  end
  let t_taken = (tend - trelease - t_held)*1e9
  meas tran v_end find v(out) at=$&tend
  if (v_end > vdd_c/2) ne (expect[i] = 1)
    let wrong = wrong + 1
  end
  if small[i] = 1
    if t_taken > t_decide_ns
      let t_decide_ns = t_taken
    end
  end
  let i = i + 1
end
echo "idda_ua = $&idda_ua"
echo "settle_ns = $&settle_ns"
echo "t_decide_ns = $&t_decide_ns"
echo "wrong_decisions = $&wrong"

* THRESHOLD
* Bisection of Vx on the sign decision of the first conversion (Vy = VCM), 10
* halvings from +-0.5 LSB, each run stopping at the next rising edge. The
* bounds live in shell variables because every run opens a new plot.
let bound = 0 - half_c
set below = "$&bound"
set above = "$&half_c"
repeat 10
  let trial = ($below + $above)/2
  set middle = "$&trial"
  alterparam vsign = $middle
  reset
  save out
  tran 0.5n 3u
  meas tran v_sign find v(out) at=3u
  if v_sign > vdd_c/2
    set above = $middle
  else
    set below = $middle
  end
end
let offset_mv = ($below + $above)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
