.subckt ls_up_late IN ON ON_B VDDD VDDA VSS

* LEVEL SHIFT LATCH
* XNOPEN is common-gate: IN low pulls CLOSED low through the driver of IN,
* so no VDDD inverter is needed.
XNCLOSE OPEN IN VSS VSS sg13_hv_nmos w=6u l=0.45u              ; beats XPOPEN at 1.08 V gate drive, ss, -40 C
XNOPEN CLOSED VDDD IN VSS sg13_hv_nmos w=12u l=0.45u           ; fast fall of CLOSED starts the opening edge
XPOPEN OPEN CLOSED VDDA VDDA sg13_hv_pmos w=1u l=0.5u          ; strong, raises OPEN quickly on the opening edge
XPCLOSED CLOSED OPEN VDDA VDDA sg13_hv_pmos w=0.5u l=1u        ; weak, so XNOPEN wins without a long fight

* HOLD OPEN WITHOUT VDDD
XNKEEP CLOSED OPEN VSS VSS sg13_hv_nmos w=0.3u l=1u            ; weak pull, keeps CLOSED low while OPEN is high
XCPRESET VSS CLOSED VSS VSS sg13_hv_nmos w=1.5u l=1.5u         ; about 7 fF, CLOSED lags OPEN as VDDA ramps, so power-up lands open

* CLOSING AND OPENING DELAYS
* The delay node charges through both resistors and discharges through XRLATE,
* which holds the opening edge back behind the early shifters.
* rhigh falls with temperature and offsets the slower hot transistors.
XPCHARGE CHARGE OPEN VDDA VDDA sg13_hv_pmos w=6u l=0.4u        ; small against the resistors, so RC sets the delay
XRPPD CHARGE MIDDLE VSS rppd w=0.5u l=46u                      ; about 24 kohm
XRHIGH MIDDLE DELAY VSS rhigh w=0.5u l=4.2u                    ; about 12 kohm
XRLATE DELAY DISCHARGE VSS rppd w=0.5u l=33u                   ; about 17 kohm, opening edge 4 ns after the early one
XNDISCHARGE DISCHARGE OPEN VSS VSS sg13_hv_nmos w=8u l=0.45u   ; small against XRLATE
XCDELAY VSS DELAY VSS VSS sg13_hv_nmos w=10u l=10u             ; 0.3 pF gate, in inversion over the whole swing

* OUTPUTS
XPSENSE DELAY_B DELAY VDDA VDDA sg13_hv_pmos w=6u l=0.4u       ; trips near 0.53 VDDA, sets the closing delay with the RC
XNSENSE DELAY_B DELAY VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XPON ON DELAY_B VDDA VDDA sg13_hv_pmos w=5u l=0.4u             ; closing edge, half the opening drive
XNON ON DELAY_B VSS VSS sg13_hv_nmos w=10u l=0.45u             ; opening edge into 150 fF
XPONB ON_B ON VDDA VDDA sg13_hv_pmos w=10u l=0.4u              ; opening edge into 150 fF
XNONB ON_B ON VSS VSS sg13_hv_nmos w=5u l=0.45u                ; closing edge, half the opening drive

* wire load estimate, removed when drawn
CWOPEN OPEN VSS 2f
CWCLOSED CLOSED VSS 2f
CWDELAY DELAY VSS 3f
CWDISCHARGE DISCHARGE VSS 1f
CWDELAYB DELAY_B VSS 3f
CWON ON VSS 3f
CWONB ON_B VSS 3f
.ends
