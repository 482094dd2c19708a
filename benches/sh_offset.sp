a3_sh offset in both hold connections with Va at VCM, one mismatch sample a run
.param vcm=1.5
.param lsb=7.8125m
.csparam lsb={lsb}

* DA CLOCKS
* Two DA clocks from power-up: the first ends in the follower, the second in the inverter.
.param da1=0.4u da2=3.4u
.param edge=2n

* SUPPLIES
* VCM, O1 and the load return ramp with VDDA, never ahead of it.
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VCMSRC vcm_source 0 pwl(0 0 200n {vcm})
RCM vcm_source vcm 100
CCM vcm 0 1n

* BIAS SINK
IREF vdda nref 10u
RREF vdda nref 10meg
XNREF nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
XNSINK ib nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* A1 OUTPUT STAND-IN
VO1 o1_source 0 pwl(0 0 200n {vcm})
RO1 o1_source o1 2k
CO1 o1 0 3p

* SEQUENCER OUTPUTS
VSTORE store_logic 0 pwl(0 0
+ {da1} 0 {da1+edge} {vddd} {da1+1u} {vddd} {da1+1u+edge} 0
+ {da2} 0 {da2+edge} {vddd} {da2+1u} {vddd} {da2+1u+edge} 0)
VSAMPLE sample_logic 0 pwl(0 0
+ {da1+500n} 0 {da1+500n+edge} {vddd} {da1+1u} {vddd} {da1+1u+edge} 0
+ {da2+500n} 0 {da2+500n+edge} {vddd} {da2+1u} {vddd} {da2+1u+edge} 0)
VPOSITIVE positive_logic 0 pwl(0 0 {da1+1u} 0 {da1+1u+edge} {vddd} {da2} {vddd} {da2+edge} 0)
VNEGATIVE negative_logic 0 pwl(0 0 {da2+1u} 0 {da2+1u+edge} {vddd})
XBUF_STORE store_in store_logic vddd 0 sg13g2_buf_2
XBUF_SP2 sp2_in sample_logic vddd 0 sg13g2_buf_2
XBUF_SP1 sp1_in sample_logic vddd 0 sg13g2_buf_2
XBUF_POSITIVE positive_in positive_logic vddd 0 sg13g2_buf_2
XBUF_NEGATIVE negative_in negative_logic vddd 0 sg13g2_buf_2

* SHIFTERS
XLS_STORE store_in store store_b vddd vdda 0 ls_up
XLS_SP2 sp2_in sp2 sp2_b vddd vdda 0 ls_up
XLS_SP1 sp1_in sp1 sp1_b vddd vdda 0 ls_up_late
XLS_POSITIVE positive_in hpos hpos_b vddd vdda 0 ls_up_late
XLS_NEGATIVE negative_in hneg hneg_b vddd vdda 0 ls_up_late

* OUTPUT LOAD
VLOAD load_return 0 pwl(0 0 200n {vcm})
RLOAD aout load_return 100k
CLOAD aout 0 10p

XDUT o1 vcm aout store store_b sp2 sp2_b sp1 sp1_b hpos hpos_b hneg hneg_b ib vdda 0 a3_sh

.control
set num_threads=1
save v(aout) v(vcm)
tran 1n 6.3u 0 20n
let aout_vcm = v(aout) - v(vcm)

* Each hold is read 1.9 us after it closes.
meas tran positive_zero find aout_vcm at=3.3u
meas tran negative_zero find aout_vcm at=6.3u
let offset_pos_lsb = positive_zero/lsb
let offset_neg_lsb = negative_zero/lsb
print offset_pos_lsb offset_neg_lsb
.endc
.end
