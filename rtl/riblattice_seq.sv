module riblattice_seq #(
    parameter int SETTLE = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] phase,
    output logic [2:0] en_a,
    output logic [2:0] en_b,
    output logic       delayed
);

    localparam int COUNT_WIDTH = $clog2(SETTLE + 1);

    logic [1:0]             sync;
    logic                   run;
    logic                   gated_clk;
    logic                   gate_enable;
    logic [2:0]             word;
    logic [2:0]             made_a;
    logic [2:0]             made_b;
    logic [2:0]             next_a;
    logic [2:0]             next_b;
    logic [2:0]             settled;
    logic                   change;
    logic                   pending;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic [COUNT_WIDTH-1:0] next_count;

    // reset synchroniser on the free clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // state decode, the unused code 11 reads as break
    assign en_a = made_a & ~made_b;
    assign en_b = made_b & ~made_a;

    assign settled = (en_a & ~word) | (en_b & word);
    assign change  = phase != word;
    assign pending = ~&settled;

    // break before make, per bit
    // a bit breaks on the edge that captures its change, which saves a clock of settling;
    // a bit in break makes the word sampled on this edge
    always_comb
        for (int i = 0; i < 3; i++) begin
            next_a[i] = 1'b0;
            next_b[i] = 1'b0;
            if (run && !made_a[i] && !made_b[i]) begin
                next_a[i] = !phase[i];
                next_b[i] = phase[i];
            end else if ((en_a[i] && !phase[i]) || (en_b[i] && phase[i])) begin
                next_a[i] = made_a[i];
                next_b[i] = made_b[i];
            end
        end

    // settle counter
    always_comb
        if (pending)
            next_count = COUNT_WIDTH'(SETTLE);
        else if (settle_count != 0)
            next_count = settle_count - 1'b1;
        else
            next_count = '0;

    // clock gate
    assign gate_enable = delayed | change | pending;

    riblattice_clock_gate clock_gate (
        .clk      (clk),
        .enable   (gate_enable),
        .gated_clk(gated_clk)
    );

    // state registers on the gated clock
    // these take rst_n unsynchronised, which is safe because their d inputs hold
    // the reset values until run rises (word settles again before it is used)
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            word         <= 3'b000;
            made_a       <= 3'b000;
            made_b       <= 3'b000;
            settle_count <= COUNT_WIDTH'(SETTLE);
            delayed      <= 1'b1;
        end else begin
            word         <= phase;
            made_a       <= next_a;
            made_b       <= next_b;
            settle_count <= next_count;
            delayed      <= change | pending | (next_count != 0);
        end

endmodule
