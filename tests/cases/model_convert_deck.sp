* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param vddd=1.2
.param vector=2.0
.include cells.spice
.subckt albite_core VDDA VDDD VSS
.ends
.end
