# logic energy: attempt 1

Budget: logic <= 0.02 nJ a conversion, an estimate from the flow's power report (Paucap
architecture, energy budget at tt).

Tried: the stock flow as built (flow/config.mk, flow/constraint.sdc), power read by
flow/report.tcl with `report_power` at the flow's fast Liberty corner (1.32 V, -40 C; the flow loads only its slow
and fast corners), with the timer's default switching activity.
A second reading in the same session with the hub's inputs quiet (`set_power_activity -input
-activity 0`, cmp 0.5 and start 0.06 toggles a clock) gave 16.4 uW.

Run: `signoff sim signoff/paucap.toml flow` on commit c2dc716 (the flow bench), then
`report_power -corner fast` on its 6_final.odb, SDC and SPEF.

Figure: 16.7 uW, 0.267 nJ over the 16 clocks of a conversion (16.4 uW, 0.262 nJ with quiet
inputs). Sequential 4.96 uW (4.41 internal), combinational 10.5 uW, clock tree 1.85 uW.
