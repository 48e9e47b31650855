`timescale 1ps / 1fs
module tb_raplock_reset;
    localparam real TREF = 31250.0;
    localparam int  S_OFF = 0, S_RUN = 6, S_FAIL = 7;

    // EN is low from time zero with no edge, as at power-up
    logic ref_clk = 1'b0, ring = 1'b0;
    logic en = 1'b0;
    logic ref_run = 1'b1;
    real  ring_c0 = 32.0;

    always begin
        #(TREF / 2.0);
        if (ref_run) ref_clk = ~ref_clk;
    end

    logic       pd, pre, inj_en, oe, ready, cal_ok;
    logic [5:0] trim;

    // ring linear in TRIM, stopped by PD
    real half_ps;
    always begin
        if ($isunknown(trim))
            half_ps = 1.0e12 / (2.0 * 224.0e6);
        else
            half_ps = 1.0e12 / (2.0 * 224.0e6 * (92.0 + trim) / (92.0 + ring_c0));
        #(half_ps);
        if (pd === 1'b0) ring = ~ring;
        else ring = 1'b0;
    end

    // clock-gate stand-in
    // The gate follows OE on the third ungated rising edge and clears 25 ns after OE falls or
    // at once on PD, as raplock_buf does.
    logic g1 = 1'b0, g2 = 1'b0, gate = 1'b0, clear = 1'b0;
    always @(posedge ring or posedge clear or posedge pd)
        if (clear || pd) begin g1 <= 1'b0; g2 <= 1'b0; gate <= 1'b0; end
        else begin g1 <= oe; g2 <= g1; gate <= g2; end
    always @(negedge oe) begin
        #25000;
        if (!oe) clear = 1'b1;
    end
    always @(posedge oe) clear = 1'b0;
    wire cnt = ring & ~gate;
    wire oeq = gate;

    raplock_ctrl dut (
        .ref_clk(ref_clk), .en(en), .cnt(cnt), .oeq(oeq),
        .pd(pd), .pre(pre), .inj_en(inj_en), .oe(oe), .trim(trim), .ready(ready), .cal_ok(cal_ok)
    );

    // unknown outputs
    // Sampling starts after the first REF edge. Before it no flop has seen a clock or an edge
    // of EN, and a simulator holds them unknown although the level of EN clears them in silicon.
    wire [11:0] outputs = {pd, pre, inj_en, oe, trim, ready, cal_ok};
    logic [11:0] unknown = '0;
    int  unknown_samples = 0;
    bit  armed = 1'b0;

    task automatic check_outputs();
        for (int i = 0; i < 12; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
                unknown_samples++;
            end
    endtask

    initial begin
        @(posedge ref_clk);
        #1;
        armed = 1'b1;
    end
    always #100 if (armed) check_outputs();
    always @(outputs) if (armed) #0 check_outputs();

    // steps
    int steps = 0;

    task automatic wait_state(input int target, input realtime limit);
        realtime stop = $realtime + limit;
        while (dut.state != target && $realtime < stop) #1000;
    endtask

    int misses = 0;

    task automatic wake_to(input int target);
        en = 1'b1;
        wait_state(target, 7.0e6);
        if (dut.state != target) misses++;
        steps++;
    endtask

    task automatic wait_ready();
        realtime stop = $realtime + 7.0e6;
        while (ready !== 1'b1 && $realtime < stop) #1000;
        if (ready !== 1'b1) misses++;
    endtask

    initial begin
        #(10 * TREF);

        // first wake-up from the power-up state
        wake_to(S_RUN);
        wait_ready();
        #(4 * TREF);
        steps++;

        // EN toggled in every state, short of a REF cycle and for two cycles
        for (int st = S_OFF; st <= S_FAIL; st++) begin
            for (int width = 0; width < 2; width++) begin
                ring_c0 = (st == S_FAIL) ? 200.0 : 32.0;
                en = 1'b0;
                #(3 * TREF);
                if (st == S_OFF) begin
                    en = 1'b1;
                    #(0.4 * TREF);
                end else begin
                    wake_to(st);
                    #(0.3 * TREF);
                end
                en = 1'b0;
                #(width == 0 ? 0.4 * TREF : 2.0 * TREF);
                ring_c0 = 32.0;
                wake_to(S_RUN);
                wait_ready();
                #(2 * TREF);
            end
        end

        // power-down with REF running, then with REF stopped after lock
        en = 1'b0;
        #(1.0e6);
        steps++;
        wake_to(S_RUN);
        wait_ready();
        ref_run = 1'b0;
        #(5 * TREF);
        en = 1'b0;
        #(1.0e6);
        steps++;

        $display("reset unknown samples %0d, outputs %b (pd pre inj_en oe trim ready cal_ok)",
                 unknown_samples, unknown);
        $display("reset steps %0d, %0d of them short of their state or of READY", steps, misses);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end
endmodule
