// Start-up sequencer of CHRYS. ENL low or SUPOK low clears it at once, and the clear is released through two
// flops on ICLK because the first ring edges can fall inside a flop's recovery time. ICLK edges are then counted
// by a Johnson low digit and a thermometer of its carries, so that every path is one gate deep at the slow corner.
// GATE rises on edge GATE_EDGE, FILT on FILT_EDGE and READY on READY_EDGE after the release, each from a flop,
// and READY stops the clock until the next clear.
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

    // low digit of 8 states and one thermometer bit for each of its carries
    localparam int LOW_WIDTH = 4;
    localparam int LOW_STATES = 2 * LOW_WIDTH;
    localparam int HIGH_WIDTH = (READY_EDGE - 4) / LOW_STATES > 0 ? (READY_EDGE - 4) / LOW_STATES : 1;

    // A flag is set on the edge before its output, when the count holds the edge number less 4. GATE can
    // come earlier, on edge 2 with arm or on edge 3, the first edge that arm lets through.
    if (GATE_EDGE < 2 || FILT_EDGE < 4 || FILT_EDGE <= GATE_EDGE || READY_EDGE <= FILT_EDGE)
        $error("chrys_seq needs 2 <= GATE_EDGE < FILT_EDGE < READY_EDGE and FILT_EDGE >= 4");

    // Johnson state k, told by two neighbouring bits
    function automatic logic johnson_is(input logic [7:0] bits, input int width, input int k);
        if (k == 0)
            return !bits[0] && !bits[width-1];
        else if (k < width)
            return bits[k-1] && !bits[k];
        else if (k == width)
            return bits[0] && bits[width-1];
        else
            return !bits[k-width-1] && bits[k-width];
    endfunction

    // thermometer state k, also told by two neighbouring bits
    function automatic logic thermometer_is(input logic [7:0] bits, input int k);
        if (k == 0)
            return !bits[0];
        else if (k < HIGH_WIDTH)
            return bits[k-1] && !bits[k];
        else
            return bits[HIGH_WIDTH-1];
    endfunction

    function automatic logic count_is(input logic [7:0] low_bits, input logic [7:0] high_bits, input int count);
        return johnson_is(low_bits, LOW_WIDTH, count % LOW_STATES)
            && thermometer_is(high_bits, count / LOW_STATES);
    endfunction

    logic clear_n;
    logic sync;
    logic arm;
    logic [LOW_WIDTH-1:0] low;
    logic [HIGH_WIDTH-1:0] high;
    logic carry;
    logic gate_next;
    logic filt_next;
    logic ready_next;

    assign clear_n = enl & supok;

    // Once READY is high nothing changes until the next clear, so the clock is stopped to save the power of
    // every flop at 500 MHz. A clear drops READY at once, which opens the gate again for the synchroniser. As
    // that can happen near an ICLK edge, the gated clock may then give one short pulse, which only reaches
    // flops held cleared and the carry flop, reloaded on edges 1 and 2.
    logic clock;
`ifdef SYNTHESIS
    OPENROAD_CLKGATE clock_gate (.CK(iclk), .E(~ready), .GCK(clock));
`else
    logic clock_enable;
    always_latch
        if (!iclk)
            clock_enable = ~ready;
    assign clock = iclk & clock_enable;
`endif

    // clear synchroniser
    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) begin
            sync <= 1'b0;
            arm <= 1'b0;
        end else begin
            sync <= 1'b1;
            arm <= sync;
        end

    always_ff @(posedge clock or negedge arm)
        if (!arm) begin
            low <= '0;
            high <= '0;
        end else begin
            low <= {low[LOW_WIDTH-2:0], ~low[LOW_WIDTH-1]};
            high[0] <= high[0] | carry;
            for (int k = 1; k < HIGH_WIDTH; k++)
                high[k] <= high[k] | (high[k-1] & carry);
        end

    // The carry flop has no clear, because a kit flop without one is fast enough at the slow corner. It is
    // clean before the count starts, because edges 1 and 2 load it from the cleared low digit.
    always_ff @(posedge clock)
        carry <= johnson_is(8'(low), LOW_WIDTH, LOW_STATES - 2);

    // outputs, each a flop set one edge after its flag
    always_ff @(posedge clock or negedge arm)
        if (!arm) begin
            filt_next <= 1'b0;
            ready_next <= 1'b0;
            filt <= 1'b0;
            ready <= 1'b0;
        end else begin
            filt_next <= count_is(8'(low), 8'(high), FILT_EDGE - 4);
            ready_next <= count_is(8'(low), 8'(high), READY_EDGE - 4);
            filt <= filt | filt_next;
            ready <= ready | ready_next;
        end

    if (GATE_EDGE == 2) begin : gate_with_arm
        always_ff @(posedge clock or negedge clear_n)
            if (!clear_n)
                gate <= 1'b0;
            else
                gate <= sync;
    end else if (GATE_EDGE == 3) begin : gate_after_arm
        always_ff @(posedge clock or negedge arm)
            if (!arm)
                gate <= 1'b0;
            else
                gate <= 1'b1;
    end else begin : gate_on_count
        always_ff @(posedge clock or negedge arm)
            if (!arm) begin
                gate_next <= 1'b0;
                gate <= 1'b0;
            end else begin
                gate_next <= count_is(8'(low), 8'(high), GATE_EDGE - 4);
                gate <= gate | gate_next;
            end
    end

endmodule
