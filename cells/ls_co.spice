.subckt ls_co IN A A_B B B_B VDDD VDDA VSS
* One shifter for a changeover pair of transmission gates: A closed (A high,
* A_B low) while IN is high, B closed (B high, B_B low) while IN is low. A gate
* opens with the late timing of ls_up_late and the other closes about 7 ns later,
* both times from one RC, so the pair breaks before it makes on both edges.
* With VDDD absent the cell powers up with B closed and A open.

* LEVEL SHIFT LATCH
* The latch of ls_up. XNOPEN is common-gate, so IN low pulls CLOSED low through
* the driver of IN.
XNCLOSE OPEN IN VSS VSS sg13_hv_nmos w=10u l=0.45u             ; beats the wider XPOPEN at 1.08 V gate drive, ss, -40 C
XNOPEN CLOSED VDDD IN VSS sg13_hv_nmos w=12u l=0.45u           ; fast fall of CLOSED on IN falling
XPOPEN OPEN CLOSED VDDA VDDA sg13_hv_pmos w=2u l=0.5u          ; twice ls_up: it drives XRDELAY on IN falling, the slower edge
XPCLOSED CHARGE OPEN VDDA VDDA sg13_hv_pmos w=1u l=0.4u        ; small against XRLIMIT
XRLIMIT CHARGE CLOSED VSS rppd w=0.5u l=230u                   ; about 120 kohm, so XNOPEN wins quickly and little reaches an absent VDDA

* SHARED DELAY
* SLOW follows OPEN through one RC on both edges, and two sense inverters with
* thresholds near 0.35 and 0.6 VDDA read it. On either edge the side that opens
* sees its threshold first and the side that closes sees the other one about
* 7 ns later at typical, so both break-before-make delays come from the same RC.
* XCDELAY returns to VDDA so that SLOW rises with VDDA while VDDD is absent,
* which pulls OPEN up through XRDELAY and lands the latch with B closed.
XRDELAY OPEN SLOW VSS rppd w=0.5u l=305u                       ; about 155 kohm: 5 ns between the thresholds at ss, -40 C, bcs passives
XCDELAY SLOW VDDA cap_cmim w=5u l=5u                           ; 38 fF, the size of the one in ls_up

* SENSE
XNSENSE_A SENSE_A SLOW VSS VSS sg13_hv_nmos w=2u l=0.45u       ; trips near 0.35 VDDA: opens A on IN falling, closes it on IN rising
XPSENSE_A SENSE_A SLOW VDDA VDDA sg13_hv_pmos w=1u l=0.4u      ; weak side of the threshold, a slow closing edge is harmless
XPSENSE_B SENSE_B SLOW VDDA VDDA sg13_hv_pmos w=5u l=0.4u      ; trips near 0.6 VDDA: opens B on IN rising, closes it on IN falling
XNSENSE_B SENSE_B SLOW VSS VSS sg13_hv_nmos w=0.5u l=0.5u      ; weak side; sets the closing delay of B at slow (125 C)

* OUTPUTS
XPAB A_B SENSE_A VDDA VDDA sg13_hv_pmos w=14u l=0.4u           ; opening edge into 150 fF and XNA
XNAB A_B SENSE_A VSS VSS sg13_hv_nmos w=5u l=0.45u             ; closing edge, half the opening drive
XNA A A_B VSS VSS sg13_hv_nmos w=28u l=0.45u                   ; opening edge into 150 fF, wider than ls_up to end inside its window
XPA A A_B VDDA VDDA sg13_hv_pmos w=10u l=0.4u                  ; closing edge, half the opening drive
XNB B SENSE_B VSS VSS sg13_hv_nmos w=14u l=0.45u               ; opening edge into 150 fF and XPBB
XPB B SENSE_B VDDA VDDA sg13_hv_pmos w=5u l=0.4u               ; closing edge, half the opening drive
XPBB B_B B VDDA VDDA sg13_hv_pmos w=28u l=0.4u                 ; opening edge into 150 fF, as XNA
XNBB B_B B VSS VSS sg13_hv_nmos w=10u l=0.45u                  ; closing edge, half the opening drive

* wire load estimate, removed when drawn
CWOPEN OPEN VSS 2f
CWCLOSED CLOSED VSS 2f
CWSLOW SLOW VSS 3f
CWSENSEA SENSE_A VSS 2f
CWSENSEB SENSE_B VSS 2f
CWA A VSS 3f
CWAB A_B VSS 3f
CWB B VSS 3f
CWBB B_B VSS 3f
.ends
