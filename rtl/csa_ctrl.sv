// ============================================================================
// csa_ctrl.sv   Gain range select and trim code multiplexer
// ============================================================================

module csa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_req,
    input  logic       cycle_start,
    input  logic [5:0] trim20,
    input  logic [5:0] trim5,
    output logic       rng5,
    output logic       rng5_b,
    output logic       range_act,
    output logic [5:0] trim
);

    logic [1:0] range_sync;

    // range_req synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            range_sync <= 2'b00;
        else
            range_sync <= {range_sync[0], range_req};
    end

    // Range register
    // Loads on cycle_start alone, because a load on any other clock would
    // change the gain inside a switching cycle. Reset selects 20 V/V.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rng5 <= 1'b0;
        else if (cycle_start)
            rng5 <= range_sync[1];
    end

    // Range outputs and trim select
    always_comb begin
        rng5_b    = ~rng5;
        range_act = rng5;
        trim      = rng5 ? trim5 : trim20;
    end

endmodule
