// Self-checking testbench of chrys_seq around a behavioural ring and clock-gating latch
`timescale 1ns / 1ps

// The ring starts some nanoseconds after ENL rises, runs its first periods slow and stops when ENL falls.
module chrys_ring_model (
    input  logic enl,
    output logic iclk
);
    int unsigned period_ps = 2500;
    int unsigned start_ps = 5000;
    int unsigned slow_periods = 4;
    int unsigned stops = 0;

    initial iclk = 1'b0;

    always @(negedge enl) stops++;

    always begin
        int unsigned run;
        int unsigned length;
        iclk = 1'b0;
        wait (enl === 1'b1);
        run = stops;
        #(start_ps / 1000.0);
        for (int n = 0; n < 100000 && enl === 1'b1 && run == stops; n++) begin
            length = n < slow_periods ? period_ps + period_ps * (slow_periods - n) / 10 : period_ps;
            iclk = 1'b1;
            #((length / 2) / 1000.0);
            iclk = 1'b0;
            #((length - length / 2) / 1000.0);
        end
        wait (enl !== 1'b1);
    end
endmodule

module chrys_seq_tb;
    localparam int GATE_EDGE = 8;
    localparam int FILT_EDGE = 16;
    localparam int READY_EDGE = 32;
    localparam real SETTLE_NS = 1.0;

    logic en;
    logic enl;
    logic supok;
    logic iclk;
    logic gate;
    logic filt;
    logic ready;

    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;
    int seed = 12345;
    int edges = 0;
    realtime last_edge = 0;
    realtime last_clear = 0;
    int episode_errors[3];
    int gate_glitches = 0;

    chrys_ring_model ring (.enl(enl), .iclk(iclk));
    chrys_seq dut (.iclk(iclk), .enl(enl), .supok(supok), .gate(gate), .filt(filt), .ready(ready));

    // clock-gating latch, open while ICLK is low, so ENL falls only with ICLK low
    always @* if (!iclk) enl = en;

    function automatic logic clear_n();
        return enl === 1'b1 && supok === 1'b1;
    endfunction

    function automatic int unknowns();
        return int'($isunknown(gate)) + int'($isunknown(filt)) + int'($isunknown(ready));
    endfunction

    // reference count: edge 1 is the first rising ICLK edge after the release
    always @(posedge iclk) begin
        if (clear_n()) edges++;
        last_edge = $realtime;
    end

    always @(negedge enl or negedge supok) begin
        edges = 0;
        last_clear = $realtime;
        #(SETTLE_NS);
        checks++;
        reset_unknowns += unknowns();
        if (gate !== 1'b0 || filt !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("error: outputs %b%b%b %.1f ns after a clear at %.3f ns", gate, filt, ready, SETTLE_NS,
                     $realtime - SETTLE_NS);
        end
    end

    // every output against the reference at each falling edge
    always @(negedge iclk) begin
        logic [2:0] expected;
        logic [2:0] actual;
        expected = clear_n() ? {edges >= GATE_EDGE, edges >= FILT_EDGE, edges >= READY_EDGE} : 3'b000;
        actual = {gate, filt, ready};
        reset_unknowns += unknowns();
        for (int i = 0; i < 3; i++)
            if (actual[2-i] !== expected[2-i]) begin
                if (episode_errors[i] == 0)
                    $display("error: %s is %b after edge %0d at %.3f ns", i == 0 ? "gate" : i == 1 ? "filt" : "ready",
                             actual[2-i], edges, $realtime);
                episode_errors[i]++;
            end
    end

    // GATE may rise only just after edge GATE_EDGE and fall only just after a clear
    always @(gate) begin
        if (gate === 1'b1 && !(clear_n() && edges == GATE_EDGE && $realtime - last_edge < SETTLE_NS))
            gate_glitches++;
        if (gate === 1'b0 && $realtime - last_clear >= SETTLE_NS && edges != 0)
            gate_glitches++;
        if (gate !== 1'b0 && gate !== 1'b1 && $realtime > SETTLE_NS)
            gate_glitches++;
    end

    task automatic end_episode(input string name);
        for (int i = 0; i < 3; i++) begin
            checks++;
            if (episode_errors[i] != 0) begin
                failures++;
                $display("error: %s, %0d wrong samples of output %0d", name, episode_errors[i], i);
            end
            episode_errors[i] = 0;
        end
        checks++;
        if (gate_glitches != 0) begin
            failures++;
            $display("error: %s, %0d unexpected GATE transitions", name, gate_glitches);
        end
        gate_glitches = 0;
    endtask

    task automatic set_ring(input int unsigned period_ps, input int unsigned start_ps);
        ring.period_ps = period_ps;
        ring.start_ps = start_ps;
        ring.slow_periods = 2 + $urandom(seed) % 4;
    endtask

    task automatic wait_edges(input int count);
        for (int n = 0; n < count; n++) @(posedge iclk);
    endtask

    // a random instant in the phase that follows an edge, high or low
    task automatic within_phase(input bit low);
        if (low) @(negedge iclk);
        #((50 + $urandom(seed) % 500) / 1000.0);
    endtask

    task automatic stop(input string name);
        en = 1'b0;
        #(20);
        end_episode(name);
    endtask

    initial begin
        string powerup;
        static int periods[4] = '{1430, 1800, 2500, 3330};
        static int stops[10] = '{1, 2, 3, GATE_EDGE - 1, GATE_EDGE, 12, FILT_EDGE, 24, READY_EDGE - 1, READY_EDGE + 3};
        if (!$value$plusargs("powerup=%s", powerup)) powerup = "en_low";
        void'($urandom(seed));

        // power-up with every flop unknown: EN low, or EN high while SUPOK holds the clear through a ramp
        supok = 1'b0;
        en = powerup == "en_high";
        set_ring(2500, 8000);
        #(SETTLE_NS);
        checks++;
        reset_unknowns += unknowns();
        if (unknowns() != 0 || gate !== 1'b0 || filt !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("error: outputs %b%b%b at power-up", gate, filt, ready);
        end
        #(200);
        supok = 1'b1;
        if (powerup == "en_high") begin
            wait_edges(READY_EDGE + 4);
            within_phase(1);
            stop("power-up with EN high");
        end else
            end_episode("power-up with EN low");
        #(10);

        // whole wakes over the ring's span of periods
        foreach (periods[i]) begin
            set_ring(periods[i], 3000 + 4000 * i);
            en = 1'b1;
            wait_edges(READY_EDGE + 6);
            within_phase(i % 2);
            stop("whole wake");
            #(5);
        end

        // EN falling in every phase of the count
        for (int k = 0; k <= READY_EDGE + 2; k++)
            for (int low = 0; low < 2; low++) begin
                set_ring(1430 + $urandom(seed) % 1900, 3000 + $urandom(seed) % 12000);
                en = 1'b1;
                if (k == 0 && low == 0)
                    #(1);
                else begin
                    wait_edges(k);
                    within_phase(low);
                end
                stop($sformatf("EN low after edge %0d", k));
                #(2 + $urandom(seed) % 10);
            end

        // the detector clearing mid-count, then releasing again in a low phase
        foreach (stops[i]) begin
            set_ring(1430 + $urandom(seed) % 1900, 3000 + $urandom(seed) % 12000);
            en = 1'b1;
            wait_edges(stops[i]);
            within_phase(i % 2);
            supok = 1'b0;
            wait_edges(1 + $urandom(seed) % 3);
            within_phase(1);
            supok = 1'b1;
            wait_edges(READY_EDGE + 3);
            within_phase(1);
            stop("SUPOK low mid-count");
            #(5);
        end

        // random EN toggles
        for (int n = 0; n < 60; n++) begin
            set_ring(1430 + $urandom(seed) % 1900, 2000 + $urandom(seed) % 15000);
            en = 1'b1;
            #(($urandom(seed) % 90000) / 1000.0);
            stop("random EN toggle");
            #((1000 + $urandom(seed) % 20000) / 1000.0);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end
endmodule
