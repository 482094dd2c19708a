a2_cmp follower loop gain with the hold pair

.param vcm=1.5

* SUPPLIES
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}

* VCM FROM THE BENCH, WITH THE STIMULUS
VCMSRC vcmsrc 0 dc {vcm} ac 1
RCM vcmsrc vcm 100
CCM vcm 0 1n

* A1 OUTPUT STAND-IN
VO1SRC o1src 0 {vcm}
RO1 o1src o1 2k
CO1 o1 0 3p

* BIAS SINK
IREF vbench nref 10u
RREF vbench nref 10meg
XNREF nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
XNSINK ib nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* FOLLOWER STATE
VHOLD hold 0 {vdd}
VHOLDB hold_b 0 0
VCC cc 0 {vdd}
VCCB cc_b 0 0
VCLAMP clamp 0 0
VCLAMPB clamp_b 0 {vdd}

* NEXT STAGE
* ls_down's two inverters in kit devices, so that the deck holds a2_cmp alone
VLOGIC vlogic 0 {vddd}
XPSENSE sense out vbench vbench sg13_hv_pmos w=0.6u l=1u
XNSENSE sense out 0 0 sg13_hv_nmos w=0.3u l=2u
XPOUT lsout sense vlogic vlogic sg13_hv_pmos w=2u l=0.4u
XNOUT lsout sense 0 0 sg13_hv_nmos w=0.5u l=0.45u

XDUT o1 vcm out hold hold_b cc cc_b clamp clamp_b ib vdda 0 a2_cmp

* Sf joins OUT to INN inside the cell, so no port can carry a break. The
* return ratio is taken at the pair's differential input instead. With the
* stimulus on VCM, INN/(INP - INN) is A x beta of the closed loop at its own
* operating point. The pair's common-mode gain only affects it far below the
* unity-gain frequency.
.control
set num_threads=1
ac dec 40 1k 1g
let loop = v(xdut.inn)/(v(xdut.inp) - v(xdut.inn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
meas ac gain_lf_db find loop_db at=10e3
let pm_deg = 180 + phase_deg
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz gain_lf_db
.endc
.end
