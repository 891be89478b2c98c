// -----------------------------------------------------------------------------
// los_ctrl_cosim.sv   los_ctrl with one input and one output vector
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps a vector port MSB first: the first node of the ngspice
// vector is bit [N-1], so an instance lists its nodes as
//   alogic [clk rst_n sq_en det_lo det_hi] [los sq track] MODEL
module los_ctrl_cosim (
    input  logic [4:0] in,
    output logic [2:0] out
);
    logic [4:0] level;

    // An adc_bridge reports unknown while its input lies between in_low and
    // in_high, and 0 to x and x to 1 are both rising edges, so each clock
    // edge would count twice. Each bit keeps its last known level instead.
    function automatic logic [4:0] known(input logic [4:0] sample, input logic [4:0] held);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (sample[bit_index] === 1'b0 || sample[bit_index] === 1'b1)
                held[bit_index] = sample[bit_index];
        return held;
    endfunction

    always @(in)
        level = known(in, level);

    // ngspice sets the inputs before time 0, so the first values raise no
    // event. They are taken once every process waits, which lets a low
    // RST_N reset the logic with CLK held still.
    initial
        #0 level = known(in, level);

    los_ctrl core (
        .clk   (level[4]),
        .rst_n (level[3]),
        .sq_en (level[2]),
        .det_lo(level[1]),
        .det_hi(level[0]),
        .los   (out[2]),
        .sq    (out[1]),
        .track (out[0])
    );
endmodule
