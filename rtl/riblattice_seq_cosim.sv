`timescale 1ps/1ps

// d_cosim maps the first bit of each vector in its port list onto the msb
module riblattice_seq_cosim (
    input  logic [4:0] inputs,
    output logic [6:0] outputs
);

    riblattice_seq sequencer (
        .clk    (inputs[4]),
        .rst_n  (inputs[3]),
        .phase  (inputs[2:0]),
        .en_a   (outputs[6:4]),
        .en_b   (outputs[3:1]),
        .delayed(outputs[0])
    );

endmodule
