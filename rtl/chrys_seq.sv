// Start-up sequencer of CHRYS. ENL low or SUPOK low clears it at once, and the clear is released through two
// flops on ICLK (ARM), because the first ring edges can fall inside a flop's recovery time. A four-bit ripple
// counter, preset while cleared, then counts ICLK edges: its wraps raise FILT on edge FILT_EDGE and READY on edge
// FILT_EDGE + 16, and a flop on ICLK raises GATE on edge GATE_EDGE. READY holds the counter's first bit cleared.
// Only four flops see ICLK, which keeps the block small in the whole-circuit transients.
module chrys_seq #(
    parameter int GATE_EDGE = 8,
    parameter int FILT_EDGE = 16,
    parameter int READY_EDGE = 32
) (
    input  logic iclk,
    input  logic enl,
    input  logic supok,
    output logic gate,
    output logic filt,
    output logic ready
);

    // ARM rises on edge 2 and the count moves from edge 3, so the first wrap comes on edge 18 - PRESET
    localparam logic [3:0] PRESET = 4'(18 - FILT_EDGE);
    localparam logic [3:0] GATE_COUNT = 4'(18 - FILT_EDGE + GATE_EDGE - 3);

    if (FILT_EDGE < 3 || FILT_EDGE > 18 || READY_EDGE != FILT_EDGE + 16 || GATE_EDGE < 2 || GATE_EDGE >= FILT_EDGE)
        $error("chrys_seq needs 3 <= FILT_EDGE <= 18, READY_EDGE = FILT_EDGE + 16 and 2 <= GATE_EDGE < FILT_EDGE");

    // GATE must rise on a change of count[0] alone and before count[3] first moves, which the timing constraints
    // rely on
    if (GATE_EDGE > 2 && (!GATE_COUNT[0] || GATE_COUNT > 7 || PRESET > 7))
        $error("chrys_seq needs an even GATE_EDGE - FILT_EDGE and FILT_EDGE - GATE_EDGE > 7 where GATE_EDGE > 2");

    logic clear_n;
    logic sync;
    logic arm;
    logic run;
    logic [3:0] count;

    assign clear_n = enl & supok;
    assign run = arm & ~ready;

    // clear synchroniser
    always_ff @(posedge iclk or negedge clear_n)
        if (!clear_n) begin
            sync <= 1'b0;
            arm <= 1'b0;
        end else begin
            sync <= 1'b1;
            arm <= sync;
        end

    // ripple counter, each bit clocked by the fall of the one below
    always_ff @(posedge iclk or negedge run)
        if (!run)
            count[0] <= PRESET[0];
        else
            count[0] <= ~count[0];

    for (genvar bit_index = 1; bit_index < 4; bit_index++) begin : ripple
        always_ff @(negedge count[bit_index-1] or negedge arm)
            if (!arm)
                count[bit_index] <= PRESET[bit_index];
            else
                count[bit_index] <= ~count[bit_index];
    end

    // The top bit falls on each wrap: the first raises FILT and the second READY.
    always_ff @(negedge count[3] or negedge arm)
        if (!arm) begin
            filt <= 1'b0;
            ready <= 1'b0;
        end else begin
            filt <= 1'b1;
            ready <= filt;
        end

    // GATE is cleared with the synchroniser, because a clear released by ARM would fall inside the flop's
    // removal time at the slow corner. Its input stays low until ARM is high and the count is right.
    if (GATE_EDGE == 2) begin : gate_with_arm
        always_ff @(posedge iclk or negedge clear_n)
            if (!clear_n)
                gate <= 1'b0;
            else
                gate <= sync;
    end else begin : gate_on_count
        always_ff @(posedge iclk or negedge clear_n)
            if (!clear_n)
                gate <= 1'b0;
            else
                gate <= gate | (arm && count == GATE_COUNT);
    end

endmodule
