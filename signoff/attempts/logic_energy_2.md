# logic energy: attempt 2

Budget: logic <= 0.02 nJ a conversion, an estimate from the flow's power report (Paucap
architecture, energy budget at tt).

Tried: the same routed logic, with the power read at the kit's typical Liberty (1.2 V, 25 C)
and with the switching activity of the logic converting: the flow's final netlist with the
kit's cell models runs twenty 8 pF conversions on the real-number model in Icarus
(flow/activity.sv; every conversion reads 500 as on the RTL), and OpenSTA reads the VCD of ten
of them (`read_vcd`, 2677 pin activities annotated) before `report_power` (flow/report.tcl).

Run: `signoff sim signoff/paucap.toml flow` on commit 2c9bdfa (the flow bench).

Figure: 5.15 uW, 0.082 nJ over the 16 clocks of a conversion. At the fast Liberty with the same
activity: 6.49 uW, of which the registers take 3.60 uW (3.48 uW internal, their clock pins
toggling every clock) and the clock tree 1.84 uW; the data's own switching is under 1 uW. The
budget needs the idle registers' clock gated (the code register loads once a conversion, the
mode and pending registers once a start), which the RTL does not do.
