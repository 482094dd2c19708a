.subckt ls_down IN OUT VDDD VDDA VSS

* VDDA-DOMAIN INVERTER
* Trips near VDDA/2, so the clamp level of A2 (about 0.7 V) reads low as A2 expects.
XPSENSE SENSE IN VDDA VDDA sg13_hv_pmos w=0.6u l=1u      ; long, under 1 uA through the pair at the clamp level
XNSENSE SENSE IN VSS VSS sg13_hv_nmos w=0.3u l=2u        ; with XPSENSE, trips at 0.50 to 0.52 VDDA

* VDDD-DOMAIN INVERTER
* Thick-gate devices take the full VDDA swing on their gates, while their
* drains stay within VDDD, so no thin gate sees VDDA.
XPOUT OUT SENSE VDDD VDDD sg13_hv_pmos w=2u l=0.4u       ; only 1.08 V of gate drive at ss
XNOUT OUT SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wire load estimate, removed when drawn
CWSENSE SENSE VSS 2f
CWOUT OUT VSS 2f
.ends
