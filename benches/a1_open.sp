A1 open-loop gain and unity-gain frequency in the SAMPLE transfer load, x = 15, y = 1

.param vcm = 1.5

* SUPPLIES
vdd vdda 0 {vdd}
vsupply vdda vdda_a1 0
vbench vbench 0 {vdd}

* VCM from the bench, carrying the stimulus
vcm_source cm_source 0 dc {vcm} ac 1
rcm cm_source vcm 100
ccm vcm 0 1n

* BIAS SINK
iref vbench nref 10u
rref vbench nref 10meg
xnref nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
xnsink ib nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* A1
* Sres open. The choke closes the loop for the operating point only, and SN joins INN as
* in the core.
vres res 0 0
vres_b res_b 0 {vdd}
xdut inn inn o1 vcm res res_b ib vdda_a1 0 a1_ota
lhold o1 inn 1e12

* LOAD
* The SAMPLE transfer at x = 15, y = 1, lumped. O1 carries A2's Ca (its top plate on A2's
* follower-held input), Cy's bottom plate with Cy's top on SN, and 0.29 pF of strays: Cy's
* bottom plate (54 fF) and O1 in xy_array (27 fF) and zf_array (8 fF) as extracted, and
* the core's 200 fF wire estimate. SN carries Cx (15 units on VIN and VCM), Cy and 0.45 pF:
* the selected top plates and SN in the extracted xy_array (391 fF to VSS), zf_array's SN
* (2 fF) and the core's 60 fF.
va2_input a2_input 0 {vcm}
xca a2_input o1 cap_cmim w=25.8u l=25.8u
xcy inn o1 cap_cmim w=21.6u l=21.6u
xcx inn 0 cx_units
co1_stray o1 0 0.29p
csn_stray inn 0 0.45p

.subckt cx_units top bottom
xu1 top bottom cap_cmim w=21.6u l=21.6u
xu2 top bottom cap_cmim w=21.6u l=21.6u
xu3 top bottom cap_cmim w=21.6u l=21.6u
xu4 top bottom cap_cmim w=21.6u l=21.6u
xu5 top bottom cap_cmim w=21.6u l=21.6u
xu6 top bottom cap_cmim w=21.6u l=21.6u
xu7 top bottom cap_cmim w=21.6u l=21.6u
xu8 top bottom cap_cmim w=21.6u l=21.6u
xu9 top bottom cap_cmim w=21.6u l=21.6u
xu10 top bottom cap_cmim w=21.6u l=21.6u
xu11 top bottom cap_cmim w=21.6u l=21.6u
xu12 top bottom cap_cmim w=21.6u l=21.6u
xu13 top bottom cap_cmim w=21.6u l=21.6u
xu14 top bottom cap_cmim w=21.6u l=21.6u
xu15 top bottom cap_cmim w=21.6u l=21.6u
.ends

* A is v(O1) over the pair's differential input, with the capacitive feedback through Cy in
* place, so the load on O1 is the one that the SAMPLE loop sees.
.control
set num_threads=1
save v(o1) v(inn) v(vcm) i(vsupply)
op
let idda_ua = i(vsupply) * 1e6
let offset_mv = (v(o1) - v(vcm)) * 1e3
print idda_ua
print offset_mv
ac dec 40 1 1g
let open = v(o1) / (v(vcm) - v(inn))
let open_db = db(open)
let open_deg = 180 / pi * cph(open)
meas ac gbw_hz when open_db = 0 fall = 1
meas ac phase_deg find open_deg when open_db = 0 fall = 1
let gain_db = open_db[0]
let gbw_mhz = gbw_hz / 1e6
let pm_unity_deg = 180 + phase_deg
print gain_db
print gbw_mhz
print pm_unity_deg
.endc
.end
