// Self-checking bench of raplock_ctrl (Icarus, iverilog -g2012): the design review's logic cases.
//   count  DR-3: CNT swept in 0.1% steps at random phase; every window's half-cycle count lies
//          within one half-cycle of ideal, and odd counts occur.
//   search a ring whose frequency is linear in TRIM: the search lands on the best code, CAL_OK,
//          READY.
//   dead   DR-7: CNT stuck low, stuck high, stopping in the middle of each window: CAL_OK low and
//          READY never high.
//   refstop DR-6 and review case 2: REF stopped in each state, with the ring running or stopped,
//          then EN low: power-down (PD high, OE, INJ_EN, READY, CAL_OK low); the next EN starts
//          clean and locks.
//   enblip DR-7: EN low for 1 to 4 REF cycles in each state, then a clean wake-up.
// The clock gate is a behavioural stand-in for raplock_buf: the gate state follows OE after the
// third rising edge of the ungated clock, and is cleared 25 ns after OE falls or at once by PD.
// Each case prints "CASE <name> PASS" or "CASE <name> FAIL <why>"; the last line is
// "<n> passed, <m> failed".
`timescale 1ps / 1fs
module tb_raplock_ctrl;
    localparam real TREF  = 31250.0;          // ps
    localparam int  S_OFF = 0, S_START = 1, S_SAR = 2, S_NB = 3, S_PRE = 4, S_INJ = 5,
                    S_RUN = 6, S_FAIL = 7;

    // ---------------------------------------------------------------- stimulus
    logic ref_clk = 1'b0, ring = 1'b0;
    logic en;                                  // starts unknown; its first fall resets the logic
    logic ref_run = 1'b1;
    // Ring model: 0 fixed frequency, 1 linear in TRIM, 2 stuck low, 3 stuck high.
    int   ring_mode = 0;
    real  ring_f = 224.0e6;                    // fixed frequency (Hz) of the ungated clock
    real  ring_c0 = 32.0;                      // linear model: code at which f = 224 MHz
    logic ring_stop = 1'b0;                    // stops the ring where it is

    always begin
        #(TREF / 2.0);
        if (ref_run) ref_clk = ~ref_clk;
    end

    logic       pd, pre, inj_en, oe, ready, cal_ok;
    logic [5:0] trim;
    real half_ps;
    always begin
        if (ring_mode == 1)
            half_ps = 1.0e12 / (2.0 * 224.0e6 * (92.0 + trim) / (92.0 + ring_c0));
        else
            half_ps = 1.0e12 / (2.0 * ring_f);
        #(half_ps);
        if (ring_mode == 2) ring = 1'b0;
        else if (ring_mode == 3) ring = 1'b1;
        else if (!ring_stop && !pd) ring = ~ring;
    end

    // Clock-gate stand-in (raplock_buf): two latches and the ICG on the ungated clock, so the gate
    // follows OE on the third rising edge; clock-free clear 25 ns after OE falls; PD clears.
    logic g1 = 1'b0, g2 = 1'b0, gate = 1'b0, clr = 1'b0;
    always @(posedge ring or posedge clr or posedge pd)
        if (clr || pd) begin g1 <= 1'b0; g2 <= 1'b0; gate <= 1'b0; end
        else begin g1 <= oe; g2 <= g1; gate <= g2; end
    always @(negedge oe) begin
        #25000;
        if (!oe) clr = 1'b1;
    end
    always @(posedge oe) clr = 1'b0;
    wire cnt = ring & ~gate;
    wire oeq = gate;

    raplock_ctrl dut (
        .ref_clk(ref_clk), .en(en), .cnt(cnt), .oeq(oeq),
        .pd(pd), .pre(pre), .inj_en(inj_en), .oe(oe), .trim(trim), .ready(ready), .cal_ok(cal_ok)
    );

    // ---------------------------------------------------------------- bookkeeping
    int n_pass = 0, n_fail = 0;
    task automatic report(input string name, input bit ok, input string why);
        if (ok) begin
            n_pass++;
            $display("CASE %s PASS", name);
        end else begin
            n_fail++;
            $display("CASE %s FAIL %s", name, why);
        end
    endtask

    // Window counts as the sequencer closes them (pre-edge values at the closing REF edge).
    int   win_n;
    int   win_cnt [0:15];
    int   win_code[0:15];
    always @(posedge ref_clk)
        if ((dut.state == S_SAR || dut.state == S_NB) && dut.timer == 19) begin
            if (win_n < 16) begin
                win_cnt[win_n]  = dut.halfc;
                win_code[win_n] = trim;
            end
            win_n++;
        end

    // Per-wake record: READY time from EN.
    realtime t_en, t_ready;
    logic    saw_ready;
    always @(posedge ready) begin
        if (!saw_ready) t_ready = $realtime;
        saw_ready = 1'b1;
    end

    task automatic power_down_clean(input realtime wait_ps);
        en = 1'b0;
        #(wait_ps);
    endtask

    task automatic wake(input realtime run_ps);
        win_n = 0;
        saw_ready = 1'b0;
        t_en = $realtime;
        en = 1'b1;
        #(run_ps);
    endtask

    function automatic int state_now();
        return int'(dut.state);
    endfunction

    // ---------------------------------------------------------------- cases
    int  seed = 20261222;
    int  worst_err_x10, odd_seen, windows;
    real ideal, err;
    bit  ok;
    string why;

    initial begin
        en = 1'b0;
        // count: sweep the ungated clock from 0.70x to 1.40x of 224 MHz in 0.1% steps, each at a
        // random phase against REF (a random delay before EN).
        ok = 1; why = ""; worst_err_x10 = 0; odd_seen = 0; windows = 0;
        ring_mode = 0;
        for (int k = 0; k <= 700; k++) begin
            ring_f = 224.0e6 * (0.70 + 0.001 * k);
            power_down_clean(100000.0 + ($urandom(seed) % 31250));
            seed = seed + 1;
            wake(7 * 20 * TREF + 12 * TREF);
            for (int w = 0; w < win_n && w < 7; w++) begin
                ideal = 2.0 * 16.0 * TREF * 1.0e-12 * ring_f;
                err = win_cnt[w] - ideal;
                if (err < 0) err = -err;
                if (int'(err * 10.0) > worst_err_x10) worst_err_x10 = int'(err * 10.0);
                if (err > 1.0) begin
                    if (err > 2.0) $display("count: window %0d at f=%0.4f x: %0d against %0.3f", w,
                                            ring_f / 224.0e6, win_cnt[w], ideal);
                    ok = 0;
                    why = $sformatf("f=%0.4f x: count %0d against ideal %0.3f", ring_f / 224.0e6,
                                    win_cnt[w], ideal);
                end
                if (win_cnt[w] % 2 == 1) odd_seen++;
                windows++;
            end
            if (win_n < 7) begin
                ok = 0;
                why = $sformatf("only %0d windows closed at f=%0.4f x", win_n, ring_f / 224.0e6);
            end
        end
        $display("count: %0d windows, worst error %0.1f half-cycles, %0d odd counts",
                 windows, worst_err_x10 / 10.0, odd_seen);
        report("count_within_half_cycle", ok, why);
        report("count_odd_seen", odd_seen > 0, "no odd count in the sweep");

        // search: a ring linear in TRIM, centred at several codes, fractional ones included.
        ring_mode = 1;
        begin
            real c0s [0:7];
            c0s = '{2.3, 10.5, 17.0, 31.4, 32.0, 40.7, 55.5, 61.2};
            for (int k = 0; k < 8; k++) begin
                real best, e_t;
                int  best_code;
                ring_c0 = c0s[k];
                power_down_clean(200000.0 + ($urandom(seed) % 31250));
                seed = seed + 1;
                wake(6500000.0);
                best = 1.0e9; best_code = 0;
                for (int c = 0; c < 64; c++) begin
                    e_t = 224.0 * (92.0 + c) / (92.0 + ring_c0) - 224.0;
                    if (e_t < 0) e_t = -e_t;
                    if (e_t < best) begin best = e_t; best_code = c; end
                end
                e_t = 224.0 * (92.0 + trim) / (92.0 + ring_c0) - 224.0;
                if (e_t < 0) e_t = -e_t;
                ok = saw_ready && cal_ok && (e_t <= best + 1.0) && (t_ready - t_en < 6.0e6);
                why = $sformatf("c0=%0.1f: trim %0d (ideal error %0.2f), best %0d (%0.2f), ready %0b at %0.3f us, cal_ok %0b",
                                ring_c0, trim, e_t, best_code, best, saw_ready,
                                (t_ready - t_en) / 1.0e6, cal_ok);
                report($sformatf("search_c0_%0.1f", ring_c0), ok, why);
                if (k == 4) $display("search: c0=32 ready at %0.3f us, trim %0d", (t_ready - t_en) / 1.0e6, trim);
            end
        end

        // dead: stuck low, stuck high, stopping in the middle of each window.
        for (int m = 2; m <= 3; m++) begin
            ring_mode = m;
            power_down_clean(200000.0);
            wake(8000000.0);
            report(m == 2 ? "dead_stuck_low" : "dead_stuck_high", !saw_ready && !cal_ok && !ready,
                   $sformatf("ready seen %0b, cal_ok %0b", saw_ready, cal_ok));
        end
        for (int w = 0; w < 7; w++) begin
            ring_mode = 1;
            ring_c0 = 32.0;
            ring_stop = 1'b0;
            power_down_clean(200000.0);
            win_n = 0;
            saw_ready = 1'b0;
            en = 1'b1;
            // into window w, halfway through its count
            wait (win_n == w && (dut.state == S_SAR || dut.state == S_NB) && dut.timer == 10);
            ring_stop = 1'b1;
            #(8000000.0);
            report($sformatf("dead_stop_window_%0d", w), !saw_ready && !cal_ok,
                   $sformatf("ready seen %0b, cal_ok %0b", saw_ready, cal_ok));
            ring_stop = 1'b0;
        end

        // refstop: REF stopped in each state (ring running, then ring stopped), then EN low.
        ring_mode = 1;
        ring_c0 = 32.0;
        for (int st = 0; st < 8; st++) begin
            for (int rs = 0; rs < 2; rs++) begin
                bit reached;
                ring_c0 = (st == S_FAIL) ? 200.0 : 32.0;   // out of trim range: the search fails
                ring_stop = 1'b0;
                power_down_clean(200000.0);
                win_n = 0;
                saw_ready = 1'b0;
                en = 1'b1;
                reached = 0;
                fork
                    begin
                        wait (dut.state == st);
                        reached = 1;
                    end
                    #(7000000.0);
                join_any
                disable fork;
                if (st == S_RUN) wait (oeq == 1'b1);
                #(3000.0);
                ref_run = 1'b0;
                if (rs == 1) ring_stop = 1'b1;
                #(200000.0);
                en = 1'b0;
                #(100000.0);
                ok = reached && pd && !oe && !inj_en && !ready && !cal_ok && !oeq;
                report($sformatf("refstop_state%0d_%s", st, rs ? "ring_stopped" : "ring_running"), ok,
                       $sformatf("reached %0b pd %0b oe %0b inj_en %0b ready %0b cal_ok %0b oeq %0b",
                                 reached, pd, oe, inj_en, ready, cal_ok, oeq));
                // the next EN starts clean
                ring_c0 = 32.0;
                ring_stop = 1'b0;
                ref_run = 1'b1;
                #(100000.0);
                wake(6500000.0);
                report($sformatf("refstop_state%0d_%s_rewake", st, rs ? "ring_stopped" : "ring_running"),
                       saw_ready && cal_ok && trim == 32, $sformatf("ready %0b cal_ok %0b trim %0d", saw_ready, cal_ok, trim));
            end
        end

        // enblip: EN low for 1 to 4 REF cycles in each state, then a clean wake-up.
        for (int st = 1; st < 8; st++) begin
            for (int nlow = 1; nlow <= 4; nlow++) begin
                bit reached;
                ring_c0 = (st == S_FAIL) ? 200.0 : 32.0;
                power_down_clean(200000.0);
                win_n = 0;
                saw_ready = 1'b0;
                en = 1'b1;
                reached = 0;
                fork
                    begin
                        wait (dut.state == st);
                        reached = 1;
                    end
                    #(7000000.0);
                join_any
                disable fork;
                #(5000.0);
                en = 1'b0;
                #(nlow * TREF);
                ok = reached && !oe && !ready && !cal_ok && state_now() == S_OFF;
                ring_c0 = 32.0;
                wake(6500000.0);
                ok = ok && saw_ready && cal_ok && trim == 32;
                report($sformatf("enblip_state%0d_low%0d", st, nlow), ok,
                       $sformatf("reached %0b ready %0b cal_ok %0b trim %0d", reached, saw_ready, cal_ok, trim));
            end
        end

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end
endmodule
