# Sequencer through the stock flow

We take rtl/albite_ctrl.sv through the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) with one script, flow/run.sh. It runs the flow in build/flow from Yosys
(read_slang) to a routed and filled block, then reads 6_final.odb in an OpenROAD session of
its own with the slow and fast Liberty corners and the flow's extracted SPEF, and prints
the figures through flow/figures.py. `make flow` runs it alone, and the command bench flow
in signoff/albite.toml runs it in CI. The script exits non-zero when the flow fails or a
report or figure it needs is missing or cannot be read.

## Constraints

The clock is 1 MHz and both edges launch data. rise_q is loaded on the rising edge and
fall_q on the falling edge, so the register-to-register paths from rise_q to fall_q get
half a period. The SDC (flow/albite_ctrl.sdc) sets the budgets below, a 5% derate on cells
and nets (early 0.95, late 1.05) and 0.2 ns of setup uncertainty and 0.05 ns of hold
uncertainty.

| ports | constraint |
| --- | --- |
| start, x_sign, x, y | arrive at most 400 ns after the rising edge |
| dec | arrives at most 400 ns after the falling edge, read at the next rising edge |
| rst_n | at most 400 ns after the rising edge, timed as recovery and removal |
| switch outputs (30 bits) | settle within 10 ns of the edge that launches them, 50 fF load |
| z_sign, z, done, err | settle within 600 ns of the rising edge, 20 fF load |

The switch budget comes from an output delay of half a period less 10 ns, set against
both clock edges, so every launch is checked against the opposite edge.

## Flow settings

- CORNERS = slow fast, with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
  Liberty files, and HOLD_SLACK_MARGIN = 0.1 ns.
- The CTS step skips its own timing repair. POST_CTS_TCL sets `::clock_tree_built`,
  sources the SDC again (which then propagates the clock), repairs timing and legalises.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 um, because Liberty limits every pin to
  a fanout of 8.
- Tracks on the cells' grid (0.48 um across, 0.42 um up on Metal1 to Metal5) and a global
  routing layer adjustment of 0.3.
- Fillers only (sg13g2_fill_1 and sg13g2_fill_2), no decap cells.
- CORE_MARGIN = 22 um. With the platform's 17.5 um the outer power ring ends about a
  micron from the die edge, and a Metal3 pin there held one spacing violation through 16
  router iterations.

## Switch drivers

Every switch output (res, zf, hold, cc, clamp, xtop, ytop, xin, yo1, zmove, fo1 and the
S/H's store, sample_p2, sample_p1, hold_pos, hold_neg) must be
driven by an sg13g2_buf_2, the cell that drives the shifters in the ls_up
bench. The flow's buffer_ports step buffers every port with sg13g2_buf_2
(BUFFER_PORTS_ARGS), and flow/keep_switch_drivers.tcl, run after global placement, marks
each switch buffer and its port net dont_touch, so that no later repair resizes the buffer
or adds a stage after it. Timing-driven global placement is off because it can resize
cells before that hook runs. The final checks read the driver of every output port from
6_final.odb, and the bench fails if any of the 35 switch bits is driven by another cell,
by more than one driver or by none.

## Figures

route_violations is the sum of the detailed router's DRC markers (5_route_drc.rpt), the
antenna violations of check_antennas on the final database and the signal nets left
without wires. The slacks are the worst over the slow and fast corners, from
`sta::worst_slack` at each corner, recovery and removal included.

| figure | result |
| --- | --- |
| route_violations | 0 (0 DRC markers, 0 antenna violations, 0 unrouted nets) |
| setup_slack_ns | 8.44 (slow, a switch output against its 10 ns budget), 9.22 at fast |
| hold_slack_ns | 0.14 (fast), 0.43 at slow |
| cells | 605 placed cells besides fillers, 35 switch outputs on sg13g2_buf_2 |
| cost | 115 to 125 s on two threads, 2.6 to 2.8 core-minutes (two runs of the earlier logic with 47 switch outputs) |

These come from the flow bench in .ci/run on a clean clone of commit bcc0112, which
signoff files under the typical corner because the bench has no corners.

## Limits of the check

- One SPEF serves both corners. It comes from OpenRCX with the platform's nominal rules,
  so the corners differ in their cells, not their wires.
- The fillers are placed after detailed routing, and the router's DRC report does not see
  them. KLayout DRC of the GDS is not run.
- LVS of the logic is not run, because the flow's `make lvs` fails as installed.
