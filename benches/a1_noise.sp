albite-ratio A1 input-referred noise, as a follower through Sres

vdd vdda 0 {vdd}
vcm_source vcm_s 0 dc 1.5 ac 1
rcm vcm_s vcm 100
ccm vcm 0 1n
ibias_source vdda nref 10u
rbias vdda nref 10meg
xref nref nref 0 0 sg13_hv_nmos w=4u l=2u
xsink ib nref 0 0 sg13_hv_nmos w=4u l=2u
vres res 0 {vdd}
vres_b res_b 0 0
xa1 sn sn o1 vcm res res_b ib vdda 0 a1_ota
xca o1 vcm cap_cmim w=25.8u l=25.8u

.control
noise v(o1) vcm_source dec 20 1k 100meg
setplot noise1
* point 60 of a 20-a-decade sweep from 1 kHz lies at 1 MHz
let frequency_mhz = frequency[60] / 1e6
let noise_nv_rthz = inoise_spectrum[60] * 1e9
print frequency_mhz
print noise_nv_rthz
.endc
.end
