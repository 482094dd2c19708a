# Inputs of the error budget. Each value names where it comes from.

[capacitors]
cu_xy_ff = 700            # chosen by the budget, see doc/budget.md
cu_z_ff = 25
cf_units = 128
half_units = 0.5
ca_pf = 1.0               # A2 hold pair, Ca = Cb
mim_ff_per_um2 = 1.5      # kit cap_cmim, cornerCAP.lib cap_typ
mim_mismatch = 0.01       # kit cap_cmim: 1 % / sqrt(area in um2), one draw per instance
sn_parasitic_units = 0.5  # SN and top-node wiring, in xy units (estimate until drawn)
zft_parasitic_pf = 0.2    # ZFT wiring and Szf junctions (estimate until drawn)

[a1]
gain_db = 84              # lowest open-loop DC gain over the corners (design target)
gbw_mhz = "sixty"              # into the SAMPLE load at the slow corners (design target)
offset_mv_3sigma = 15     # input offset at 3 sigma, cancelled to first order
noise_nv_rthz = 16.4        # input-referred white noise, estimate until A1's .noise run
reset_charge_fc = 0.5     # net Sres charge onto SN, design limit

[a2]
hold_residue_mv = 0.3     # systematic hold residue at O1 (design target)
hold_residue_mv_3sigma = 0.3

[timing]
clock_mhz = 1.0
switch_delay_ns = 20      # latest closing edge of the late shifters
temperature_c = 125       # for the kT/C estimate

[allowances]
parasitic_coupling_lsb = 0.05   # bottom-plate routes onto top nodes, until extracted

[reference]
vref_v = 1.0
