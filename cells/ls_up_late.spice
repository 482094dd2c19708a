.subckt ls_up_late IN ON ON_B VDDD VDDA VSS

* LEVEL SHIFT LATCH
* XNOPEN is common-gate: IN low pulls CLOSED low through the driver of IN,
* so no VDDD inverter is needed.
XNCLOSE OPEN IN VSS VSS sg13_hv_nmos w=6u l=0.45u              ; beats XPOPEN at 1.08 V gate drive, ss, -40 C
XNOPEN CLOSED VDDD IN VSS sg13_hv_nmos w=12u l=0.45u           ; fast fall of CLOSED starts the opening edge
XPOPEN OPEN CLOSED VDDA VDDA sg13_hv_pmos w=1u l=0.5u          ; strong, raises OPEN quickly on the opening edge
XPCLOSED CHARGE OPEN VDDA VDDA sg13_hv_pmos w=1u l=0.4u        ; small against the resistors, so RC sets the delay
XRLIMIT CHARGE CLOSED VSS rppd w=0.5u l=230u                   ; about 120 kohm, so XNOPEN wins without a long fight

* CLOSING AND OPENING DELAYS
* The delay node hangs off CHARGE rather than CLOSED. XNOPEN precharges its drain
* towards VDDD - Vt whenever IN rises, and on the delay node that would shorten the
* closing delay with VDDD.
* On the opening edge DELAY empties through XRLATE and, in parallel, through XRDELAY
* and XRLIMIT into CLOSED, which together hold the edge back behind the early shifters.
* While VDDA is absent XRLIMIT also limits the current from VDDD, as in ls_up.
XRDELAY CHARGE DELAY VSS rppd w=0.5u l=302u                    ; about 155 kohm, shorter than in ls_up for the capacitance of XRLATE
XRLATE DELAY DISCHARGE VSS rppd w=0.5u l=240u                  ; about 125 kohm, opening edge 5 ns after the early one
XNDISCHARGE DISCHARGE OPEN VSS VSS sg13_hv_nmos w=3u l=0.45u   ; small against XRLATE
XCDELAY DELAY VSS cap_cmim w=5u l=5u                           ; 38 fF

* OUTPUTS
XPSENSE SENSE DELAY VDDA VDDA sg13_hv_pmos w=6u l=0.4u         ; trips near 0.56 VDDA, sets the closing delay with the RC
XNSENSE SENSE DELAY VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XPON ON SENSE VDDA VDDA sg13_hv_pmos w=10u l=0.4u              ; closing edge, half the opening drive
XNON ON SENSE VSS VSS sg13_hv_nmos w=20u l=0.45u               ; opening edge into 150 fF
XPONB ON_B ON VDDA VDDA sg13_hv_pmos w=20u l=0.4u              ; opening edge into 150 fF
XNONB ON_B ON VSS VSS sg13_hv_nmos w=10u l=0.45u               ; closing edge, half the opening drive

* wire load estimate, removed when drawn
CWOPEN OPEN VSS 2f
CWCLOSED CLOSED VSS 2f
CWDELAY DELAY VSS 3f
CWDISCHARGE DISCHARGE VSS 1f
CWSENSE SENSE VSS 3f
CWON ON VSS 3f
CWONB ON_B VSS 3f
.ends
