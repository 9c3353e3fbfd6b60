// simulation model only, synthesis maps this module onto sg13g2_lgcp_1
module riblattice_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;

endmodule
