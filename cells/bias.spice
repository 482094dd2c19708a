.subckt bias IBIAS IB_A1 IB_A2 IB_A3 VDDA VSS

* REFERENCE
* The drop across XRBIAS lifts the cascode gates above the mirror gates, so
* the mirror drains sit near 0.3 V with no second bias branch. VDDA is unused.
XRBIAS IBIAS GATE VSS rppd w=0.5u l=80u                          ; about 42 kohm, 0.42 V at 10 uA, less the cascode body effect
XNCASCODE GATE IBIAS REFERENCE VSS sg13_hv_nmos w=16u l=2u
XNMIRROR REFERENCE GATE VSS VSS sg13_hv_nmos w=24u l=3u          ; long L for matching, 1% sigma between outputs

* A1 OUTPUT
XNCASCODE_A1 IB_A1 IBIAS SOURCE_A1 VSS sg13_hv_nmos w=16u l=2u    ; copy of the reference, about 170 Mohm out
XNMIRROR_A1 SOURCE_A1 GATE VSS VSS sg13_hv_nmos w=24u l=3u

* A2 OUTPUT
XNCASCODE_A2 IB_A2 IBIAS SOURCE_A2 VSS sg13_hv_nmos w=16u l=2u
XNMIRROR_A2 SOURCE_A2 GATE VSS VSS sg13_hv_nmos w=24u l=3u

* A3 OUTPUT
XNCASCODE_A3 IB_A3 IBIAS SOURCE_A3 VSS sg13_hv_nmos w=16u l=2u
XNMIRROR_A3 SOURCE_A3 GATE VSS VSS sg13_hv_nmos w=24u l=3u

* wire load estimate, removed when drawn
CWIBIAS IBIAS VSS 5f
CWGATE GATE VSS 5f
.ends
