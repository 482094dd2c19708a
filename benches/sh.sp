a3_sh sample-and-hold with its shifters: store, sample, both hold connections and droop
.param vcm=1.5
.param full=0.992
.param lsb=7.8125m

* DA CLOCKS
* Each DA clock starts at DONE's rising edge (da1 to da5); the hold closes 1 us later
* and lasts until the next DA clock. The second and third holds run 22 us for the droop.
.param da1=1u da2=4u da3=27u da4=50u da5=54u
.param edge=2n
.csparam da2={da2}
.csparam da3={da3}
.csparam da4={da4}
.csparam da5={da5}
.csparam full={full}
.csparam lsb={lsb}

* SUPPLIES
* VCM, O1 and the load return ramp with VDDA, never ahead of it.
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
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
* O1 rests at VCM (A1 in reset) and moves to Va in the DA clock's low half. It leaves
* Va 20 ns after the next rising edge, when A1 resets again, after P1's gate is open.
VO1 o1_source 0 pwl(0 0 200n {vcm}
+ {da1+505n} {vcm} {da1+605n} {vcm+full} {da1+1020n} {vcm+full} {da1+1120n} {vcm}
+ {da2+505n} {vcm} {da2+605n} {vcm+full} {da2+1020n} {vcm+full} {da2+1120n} {vcm}
+ {da3+505n} {vcm} {da3+605n} {vcm+full} {da3+1020n} {vcm+full} {da3+1120n} {vcm})
RO1 o1_source o1 2k
CO1 o1 0 3p

* SEQUENCER OUTPUTS
* Store for the whole DA clock, sample in its low half, then a hold of z's sign:
* negative, positive (+full), negative (+full), positive (VCM), negative (VCM).
VSTORE store_logic 0 pwl(0 0
+ {da1} 0 {da1+edge} {vddd} {da1+1u} {vddd} {da1+1u+edge} 0
+ {da2} 0 {da2+edge} {vddd} {da2+1u} {vddd} {da2+1u+edge} 0
+ {da3} 0 {da3+edge} {vddd} {da3+1u} {vddd} {da3+1u+edge} 0
+ {da4} 0 {da4+edge} {vddd} {da4+1u} {vddd} {da4+1u+edge} 0
+ {da5} 0 {da5+edge} {vddd} {da5+1u} {vddd} {da5+1u+edge} 0)
VSAMPLE sample_logic 0 pwl(0 0
+ {da1+500n} 0 {da1+500n+edge} {vddd} {da1+1u} {vddd} {da1+1u+edge} 0
+ {da2+500n} 0 {da2+500n+edge} {vddd} {da2+1u} {vddd} {da2+1u+edge} 0
+ {da3+500n} 0 {da3+500n+edge} {vddd} {da3+1u} {vddd} {da3+1u+edge} 0
+ {da4+500n} 0 {da4+500n+edge} {vddd} {da4+1u} {vddd} {da4+1u+edge} 0
+ {da5+500n} 0 {da5+500n+edge} {vddd} {da5+1u} {vddd} {da5+1u+edge} 0)
VPOSITIVE positive_logic 0 pwl(0 0
+ {da2+1u} 0 {da2+1u+edge} {vddd} {da3} {vddd} {da3+edge} 0
+ {da4+1u} 0 {da4+1u+edge} {vddd} {da5} {vddd} {da5+edge} 0)
VNEGATIVE negative_logic 0 pwl(0 0
+ {da1+1u} 0 {da1+1u+edge} {vddd} {da2} {vddd} {da2+edge} 0
+ {da3+1u} 0 {da3+1u+edge} {vddd} {da4} {vddd} {da4+edge} 0
+ {da5+1u} 0 {da5+1u+edge} {vddd})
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
* The load returns to a mid-rail of its own, never to VCM.
VLOAD load_return 0 pwl(0 0 200n {vcm})
RLOAD aout load_return 100k
CLOAD aout 0 10p

XDUT o1 vcm aout store store_b sp2 sp2_b sp1 sp1_b hpos hpos_b hneg hneg_b ib vdda_a3 0 a3_sh

.control
set num_threads=1

* TRANSIENT
save v(aout) v(vcm) v(o1) i(vsup) v(xdut.inp) v(xdut.inn) v(xdut.p1) v(xdut.p2) v(xdut.island) v(store) v(hpos) v(hneg) v(sp1) v(sp2)
tran 1n 58u 0 20n

let aout_vcm = v(aout) - v(vcm)
let input = v(xdut.inp) - v(xdut.inn)
let t_store2 = da2 + 1u
let t_store3 = da3 + 1u
let t_store4 = da4 + 1u
let t_store5 = da5 + 1u

* STORE SETTLING
* The last store starts from AOUT near VCM, so its end is the settled reference.
meas tran store_reference find v(aout) at=$&t_store5
let store_settle_lsb = 0
foreach t $&t_store2 $&t_store3 $&t_store4
  meas tran store_end find v(aout) at=$t
  let store_settle_lsb = max(store_settle_lsb, abs(store_end - store_reference)/lsb)
end

* HOLD SETTLING
* AOUT 1 us after the hold closes against AOUT 2.9 us after it.
let hold_settle_lsb = 0
foreach t $&t_store2 $&t_store3
  let t_valid = $t + 1u
  let t_final = $t + 2.9u
  meas tran hold_valid find v(aout) at=$&t_valid
  meas tran hold_final find v(aout) at=$&t_final
  let hold_settle_lsb = max(hold_settle_lsb, abs(hold_valid - hold_final)/lsb)
end

* OFFSETS AND GAIN ERRORS
let t_final2 = t_store2 + 2.9u
let t_final3 = t_store3 + 2.9u
let t_final4 = t_store4 + 2.9u
let t_final5 = t_store5 + 2.9u
meas tran positive_full find aout_vcm at=$&t_final2
meas tran negative_full find aout_vcm at=$&t_final3
meas tran positive_zero find aout_vcm at=$&t_final4
meas tran negative_zero find aout_vcm at=$&t_final5
let offset_pos_lsb = positive_zero/lsb
let offset_neg_lsb = negative_zero/lsb
let follower_gain_lsb = (positive_full - full - positive_zero)/lsb
let inverter_gain_lsb = (negative_full + full - negative_zero)/lsb

* OPEN-LOOP GAIN
* A3's large-signal gain over each hold, from VCM to full scale, with INP held by its
* store capacitor: the change of AOUT over the change of the pair's input voltage. The
* loop gain above holds at VCM only, while the hold needs the gain over the whole swing.
meas tran input_positive_full find input at=$&t_final2
meas tran input_negative_full find input at=$&t_final3
meas tran input_positive_zero find input at=$&t_final4
meas tran input_negative_zero find input at=$&t_final5
let gain_positive = abs((positive_full - positive_zero)/(input_positive_full - input_positive_zero))
let gain_negative = abs((negative_full - negative_zero)/(input_negative_full - input_negative_zero))
let gain_db = db(min(gain_positive, gain_negative))

* DROOP
* From 1 us to 21 us of each long hold.
let droop_lsb = 0
foreach t $&t_store2 $&t_store3
  let t_start = $t + 1u
  let t_end = $t + 21u
  meas tran droop_start find v(aout) at=$&t_start
  meas tran droop_end find v(aout) at=$&t_end
  let droop_lsb = max(droop_lsb, abs(droop_end - droop_start)/lsb)
end

* SUPPLY CURRENT
* Averaged over 10 us of each long hold, its reference branch included.
let t_start = t_store2 + 5u
let t_end = t_store2 + 15u
meas tran idda_positive avg i(vsup) from=$&t_start to=$&t_end
let t_start = t_store3 + 5u
let t_end = t_store3 + 15u
meas tran idda_negative avg i(vsup) from=$&t_start to=$&t_end
let idda_ua = 1e6*max(idda_positive, idda_negative)

print gain_db store_settle_lsb hold_settle_lsb follower_gain_lsb inverter_gain_lsb offset_pos_lsb offset_neg_lsb droop_lsb idda_ua
.endc
.end
