a3_sh alone in the inverter connection: gain error at full scale against the offset at VCM
.param vcm=1.5
.param full=0.992
.param lsb=7.8125m

* DA CLOCKS
* DONE rises at da1 and da2; the store lasts the whole clock, the sample its low half, and
* the inverter hold runs from the next rising edge until the following DA clock.
.param da1=1u da2=5u
.param edge=1n
.csparam da1={da1}
.csparam da2={da2}
.csparam full={full}
.csparam lsb={lsb}

* SUPPLIES
VDDA vdda 0 pwl(0 0 200n {vdd})
VSUP vdda vdda_a3 0
VCMSRC vcm_source 0 pwl(0 0 200n {vcm})
RCM vcm_source vcm 100
CCM vcm 0 1n

* BIAS SINK
IREF vdda nref 10u
RREF vdda nref 10meg
XNREF nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
XNSINK ib nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* A1 OUTPUT STAND-IN
* Va = VCM + full in the first clock and VCM in the second; O1 leaves Va 20 ns after the
* next rising edge, once P1's gate is open.
VO1 o1_source 0 pwl(0 0 200n {vcm}
+ {da1+505n} {vcm} {da1+605n} {vcm+full} {da1+1020n} {vcm+full} {da1+1120n} {vcm})
RO1 o1_source o1 2k
CO1 o1 0 3p

* GATE DRIVES
* The shifters' outputs, as edges of VDDA height through 300 ohm: each pair closes at ton and
* opens at toff, its _B side half a nanosecond behind. STORE and SP2 open 3 ns after the
* edge and SP1 8 ns after it; the hold closes 20 ns after it, as the late shifter does.
.subckt gate_drive on on_b vss ton1=1 toff1=1 ton2=1 toff2=1 edge=1n
VON on_source vss pwl(0 0 {ton1} 0 {ton1+edge} {vdd} {toff1} {vdd} {toff1+edge} 0
+ {ton2} 0 {ton2+edge} {vdd} {toff2} {vdd} {toff2+edge} 0)
RON on_source on 300
VONB on_b_source vss pwl(0 0 200n {vdd} {ton1+0.5n} {vdd} {ton1+0.5n+edge} 0
+ {toff1+0.5n} 0 {toff1+0.5n+edge} {vdd} {ton2+0.5n} {vdd} {ton2+0.5n+edge} 0
+ {toff2+0.5n} 0 {toff2+0.5n+edge} {vdd})
RONB on_b_source on_b 300
.ends

XSTORE store store_b 0 gate_drive ton1={da1} toff1={da1+1u+3n} ton2={da2} toff2={da2+1u+3n}
XSP2 sp2 sp2_b 0 gate_drive ton1={da1+500n} toff1={da1+1u+3n} ton2={da2+500n} toff2={da2+1u+3n}
XSP1 sp1 sp1_b 0 gate_drive ton1={da1+500n} toff1={da1+1u+8n} ton2={da2+500n} toff2={da2+1u+8n}
XHNEG hneg hneg_b 0 gate_drive ton1={da1+1u+20n} toff1={da2} ton2={da2+1u+20n} toff2={da2+10u}
VHPOS hpos 0 0
VHPOSB hpos_b 0 pwl(0 0 200n {vdd})

* OUTPUT LOAD
* The load returns to a mid-rail of its own, never to VCM.
VLOAD load_return 0 pwl(0 0 200n {vcm})
RLOAD aout load_return 100k
CLOAD aout 0 10p

XDUT o1 vcm aout store store_b sp2 sp2_b sp1 sp1_b hpos hpos_b hneg hneg_b ib vdda_a3 0 a3_sh

.control
set num_threads=1
save v(aout) v(vcm)
tran 1n 9.2u 0 20n

* AOUT 2.9 us after each hold closes, at Va = VCM + full and at Va = VCM
let aout_vcm = v(aout) - v(vcm)
let t_full = da1 + 3.9u
let t_zero = da2 + 3.9u
meas tran negative_full find aout_vcm at=$&t_full
meas tran negative_zero find aout_vcm at=$&t_zero
let offset_neg_lsb = negative_zero/lsb
let inverter_gain_lsb = (negative_full + full - negative_zero)/lsb
print inverter_gain_lsb offset_neg_lsb
.endc
.end
