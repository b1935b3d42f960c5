// ============================================================================
// activity.sv : switching activity of the routed logic in conversions
// ============================================================================
// Compiled with tb/model_run.sv, the real-number model and the flow's final
// netlist (6_final.v with the kit's cell models), this dumps the logic's nets
// over ten conversions after the power-up reset and the trim, for the power
// report (flow/report.tcl reads the VCD).
`timescale 1ns / 1ps

module activity;
  initial begin
    #60000;                    // power-up reset and the trim readings
    $dumpfile("activity.vcd");
    $dumpvars(0, model_run.ctrl);
    #160000;                   // ten conversions of 16 clocks
    $dumpoff;
  end
endmodule
