module raplock_ctrl #(
    parameter int START_WAIT = 8,     // ring start-up row is 200 ns; 8 REF cycles = 250 ns
    parameter int SETTLE     = 2,     // cycles between a TRIM change and the count's start
    parameter int COUNT      = 16,    // reference periods in one count window
    parameter int INJ_WAIT   = 16,    // injection settling: 4.5x the worst settling measured on
                                      // transistors (3.5 REF periods from PRE's release, wake bench,
                                      // every corner that locks; project row lock_settle)
    parameter int TARGET     = 224,   // half-cycles of CNT in COUNT periods: 2 * 7 * COUNT
    parameter int CAL_TOL    = 3,     // CAL_OK when the chosen count is within 3 half-cycles
    parameter int NB_TOL     = 8      // and the neighbour window's own count within 8 (below)
) (
    input  logic       ref_clk,  // REF, 32 MHz
    input  logic       en,       // enable, asynchronous
    input  logic       cnt,      // CNT: ungated combiner output while OE is low
    input  logic       oeq,      // the clock gate's state (the buffer's ICG latch)
    output logic       pd,       // power-down of every analog block
    output logic       pre,      // ring preset with bias on (design-review case 1)
    output logic       inj_en,   // injection on
    output logic       oe,       // clock-gate enable
    output logic [5:0] trim,     // ring trim code
    output logic       ready,    // CLK is locked and running
    output logic       cal_ok    // calibration landed within CAL_TOL half-cycles
);
    // gray code helpers
    function automatic logic [5:0] gray2bin(input logic [5:0] g);
        logic [5:0] b;
        b[5] = g[5];
        for (int i = 4; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction
    function automatic logic [5:0] gray_step(input logic [5:0] g);
        logic [5:0] b;
        b = gray2bin(g) + 6'd1;
        return b ^ (b >> 1);
    endfunction

    // Each counter has only same-edge paths (DR-12). They are cleared by cnt_run, a REF-domain
    // flop that follows the synchronised EN and is cleared while EN is low, because CNT is held
    // in power-down and an EN held low from power-up has no edge to clear them with (DR-19).
    // The clear is released asynchronously to CNT. A Johnson flop caught at the release only
    // moves the start value, and every count is a difference of two samples taken at least
    // nine cycles later. The Gray counters cannot be caught, because q1 first rises on the
    // second CNT edge after the release.
    logic en_s1, en_s2, cnt_run;

    // edge counters
    // A two-flop Johnson ring on each edge of CNT (00, 01, 11, 10) clocks two 6-bit Gray counters
    // with its q1, gray_*a on the rising edge and gray_*b on the falling edge. Each Gray counter
    // then has four CNT periods for its decode, increment and encode.
    logic [1:0] johnson_r, johnson_f;
    logic [5:0] gray_ra, gray_rb, gray_fa, gray_fb;
    always_ff @(posedge cnt or negedge cnt_run)
        if (!cnt_run) johnson_r <= '0;
        else          johnson_r <= {johnson_r[0], ~johnson_r[1]};
    always_ff @(posedge johnson_r[1] or negedge cnt_run)
        if (!cnt_run) gray_ra <= '0;
        else          gray_ra <= gray_step(gray_ra);
    always_ff @(negedge johnson_r[1] or negedge cnt_run)
        if (!cnt_run) gray_rb <= '0;
        else          gray_rb <= gray_step(gray_rb);

    always_ff @(negedge cnt or negedge cnt_run)
        if (!cnt_run) johnson_f <= '0;
        else          johnson_f <= {johnson_f[0], ~johnson_f[1]};
    always_ff @(posedge johnson_f[1] or negedge cnt_run)
        if (!cnt_run) gray_fa <= '0;
        else          gray_fa <= gray_step(gray_fa);
    always_ff @(negedge johnson_f[1] or negedge cnt_run)
        if (!cnt_run) gray_fb <= '0;
        else          gray_fb <= gray_step(gray_fb);

    // synchronisers
    logic [13:0] rise_s1, rise_s2, fall_s1, fall_s2;
    logic        oeq_s1, oeq_s2;
    always_ff @(posedge ref_clk or negedge en)
        if (!en) begin
            en_s1 <= 1'b0; en_s2 <= 1'b0; cnt_run <= 1'b0;
            rise_s1 <= '0; rise_s2 <= '0; fall_s1 <= '0; fall_s2 <= '0;
            oeq_s1 <= 1'b0; oeq_s2 <= 1'b0;
        end else begin
            en_s1 <= 1'b1; en_s2 <= en_s1; cnt_run <= en_s1;
            rise_s1 <= {johnson_r, gray_ra, gray_rb}; rise_s2 <= rise_s1;
            fall_s1 <= {johnson_f, gray_fa, gray_fb}; fall_s2 <= fall_s1;
            oeq_s1 <= oeq; oeq_s2 <= oeq_s1;
        end

    // Edges counted, mod 256, from a sample {q1, q0, gray_a, gray_b}. The ring gives the two low
    // bits, and q0 chooses the counter for the rest (gray_b in 01 and 11, gray_a in 00 and 10,
    // less one in 10 because gray_a has already stepped there).
    // The counter that is read never steps near the sample, because gray_a steps as the ring
    // enters 11 and gray_b as it enters 00, each one CNT edge from the states it is read in. The
    // ring itself changes one bit per edge, so a sample caught mid-change is off by at most one.
    // q1 must not choose, because the clock tree on q1 can bring a Gray counter's step to its
    // sampler before q1's own change.
    function automatic logic [7:0] edges_of(input logic [13:0] s);
        logic q1, q0;
        {q1, q0} = s[13:12];
        return {q0 ? gray2bin(s[5:0]) : gray2bin(s[11:6]) - 6'(q1), q1, q1 ^ q0};
    endfunction

    // A window: TRIM changes at its cycle 0; the count runs over counter time [SETTLE,
    // SETTLE+COUNT]; the synchronisers deliver its end 2 cycles later, when the SAR decides and
    // the next window starts. So a window is SETTLE + COUNT + 2 = 20 cycles (the first one
    // overlaps its settling with the start-up wait).
    localparam int SYNC    = 2;
    localparam int T_START = SETTLE + SYNC;          // cycle at which the start sample arrives
    localparam int T_END   = SETTLE + COUNT + SYNC;  // cycle at which the end sample arrives

    typedef enum logic [2:0] {
        S_OFF   = 3'd0,   // powered down (PD follows OEQ)
        S_START = 3'd1,   // start-up wait
        S_SAR   = 3'd2,   // six search windows
        S_NB    = 3'd3,   // neighbour window
        S_PRE   = 3'd4,   // ring preset, injection on
        S_INJ   = 3'd5,   // injection settling
        S_RUN   = 3'd6,   // OE high; READY once OEQ shows the gate open
        S_FAIL  = 3'd7    // no code within CAL_TOL: OE stays low, READY never rises
    } state_t;

    state_t     state;
    logic       pd_q, inj_q;           // analog controls, each a flop of its own (DR-16)
    logic [5:0] timer;                 // cycles within a step
    logic [2:0] bitp;                  // bit under test, 5 .. 0
    logic [5:0] code;                  // search register
    logic [7:0] r0, f0;                // window start samples (binary)
    logic [8:0] lo_cnt, hi_cnt;        // latest counts at or below / above target
    logic [5:0] lo_code, hi_code;
    logic       lo_ok, hi_ok;
    logic [5:0] nb_code;               // code of the neighbour window

    // Half-cycles in the window now closing: each difference is taken mod 256.
    logic [7:0] r1, f1, dr, df;
    logic [8:0] halfc;
    assign r1    = edges_of(rise_s2);
    assign f1    = edges_of(fall_s2);
    assign dr    = r1 - r0;
    assign df    = f1 - f0;
    assign halfc = {1'b0, dr} + {1'b0, df};

    function automatic logic [8:0] err_of(input logic [8:0] n);
        return (n > 9'(TARGET)) ? n - 9'(TARGET) : 9'(TARGET) - n;
    endfunction

    // The SAR step: a count above target (ring too fast) clears the bit under test; then the
    // next bit is set.
    logic       above;
    logic [5:0] c_dec, c_next;
    assign above = halfc > 9'(TARGET);
    always_comb begin
        c_dec = code;
        if (above) c_dec[bitp] = 1'b0;
        c_next = c_dec;
        if (bitp != 3'd0) c_next[bitp - 3'd1] = 1'b1;
    end

    // After the sixth window, the neighbour window measures whichever of c and c+1 lacks a
    // count, and c again when both have one; c+1 saturates at 63 (TRIM never wraps). The sixth
    // window's own result reaches lo_* and hi_* only on the next cycle, so it is folded in here.
    logic       nb_c_meas, nb_c1_meas;
    logic [5:0] nb_c1, nb_pick;
    always_comb begin
        nb_c1      = (c_dec == 6'd63) ? 6'd63 : c_dec + 6'd1;
        nb_c_meas  = !above || (lo_ok && lo_code == c_dec);
        nb_c1_meas = (above || (hi_ok && hi_code == nb_c1)) && c_dec != 6'd63;
        nb_pick    = (nb_c_meas && !nb_c1_meas && c_dec != 6'd63) ? nb_c1 : c_dec;
    end

    // When the neighbour window closes, the count nearer to target wins, ties to the lower code.
    logic [5:0] c_plus1;
    logic       have_c1;
    assign c_plus1 = (code == 6'd63) ? 6'd63 : code + 6'd1;
    assign have_c1 = hi_ok && hi_code == c_plus1 && code != 6'd63;
    logic [8:0] cnt_c, cnt_c1;
    logic       ok_c1;
    always_comb begin
        if (nb_code == code) begin          // c was measured in this window
            cnt_c  = halfc;
            cnt_c1 = hi_cnt;
            ok_c1  = have_c1;
        end else begin                      // c+1 was measured in this window
            cnt_c  = lo_cnt;
            cnt_c1 = halfc;
            ok_c1  = 1'b1;
        end
    end
    logic       take_c1, lands;
    logic [5:0] chosen;
    logic [8:0] chosen_cnt;
    assign take_c1    = ok_c1 && err_of(cnt_c1) < err_of(cnt_c);
    assign chosen     = take_c1 ? c_plus1 : code;
    assign chosen_cnt = take_c1 ? cnt_c1 : cnt_c;
    // The neighbour code is next to the target, so its own count is off by at most one LSB (2.5
    // half-cycles at code 0) and one count; a count further off means that the ring stopped or
    // jumped during the search, and the search does not land, whatever an earlier window read.
    assign lands      = err_of(chosen_cnt) <= 9'(CAL_TOL) && err_of(halfc) <= 9'(NB_TOL);

    always_ff @(posedge ref_clk or negedge en)
        if (!en) begin
            state   <= S_OFF;
            pd_q    <= 1'b1;
            inj_q   <= 1'b0;
            timer   <= '0;
            bitp    <= 3'd5;
            code    <= 6'b100000;
            trim    <= 6'b100000;      // the first trial code, on TRIM through the start-up wait
            r0      <= '0;
            f0      <= '0;
            lo_cnt  <= '0;
            hi_cnt  <= '0;
            lo_code <= '0;
            hi_code <= '0;
            lo_ok   <= 1'b0;
            hi_ok   <= 1'b0;
            nb_code <= '0;
            pre     <= 1'b0;
            oe      <= 1'b0;
            ready   <= 1'b0;
            cal_ok  <= 1'b0;
        end else begin
            timer <= timer + 6'd1;
            case (state)
                S_OFF:
                    if (en_s2) begin
                        state <= S_START;
                        pd_q  <= 1'b0;
                        timer <= '0;
                    end
                S_START:
                    // The first window's settling overlaps the wait: it starts SETTLE cycles early.
                    if (timer == 6'(START_WAIT - SETTLE - 1)) begin
                        state <= S_SAR;
                        timer <= '0;
                    end
                S_SAR, S_NB: begin
                    if (timer == 6'(T_START - 1)) begin
                        r0 <= r1;
                        f0 <= f1;
                    end
                    if (timer == 6'(T_END - 1)) begin
                        timer <= '0;
                        if (state == S_SAR) begin
                            if (above) begin
                                hi_cnt  <= halfc;
                                hi_code <= code;
                                hi_ok   <= 1'b1;
                            end else begin
                                lo_cnt  <= halfc;
                                lo_code <= code;
                                lo_ok   <= 1'b1;
                            end
                            if (bitp != 3'd0) begin
                                bitp <= bitp - 3'd1;
                                code <= c_next;
                                trim <= c_next;
                            end else begin
                                code    <= c_dec;
                                nb_code <= nb_pick;
                                trim    <= nb_pick;
                                state   <= S_NB;
                            end
                        end else begin
                            trim   <= chosen;
                            code   <= chosen;
                            cal_ok <= lands;
                            if (lands) begin
                                state <= S_PRE;
                                pre   <= 1'b1;
                                inj_q <= 1'b1;
                            end else begin
                                state <= S_FAIL;
                            end
                        end
                    end
                end
                S_PRE: begin
                    // Release the preset on this REF edge: the ring restarts at a known phase
                    // against REF, near its locked phase, with injection already on.
                    pre   <= 1'b0;
                    state <= S_INJ;
                    timer <= '0;
                end
                S_INJ:
                    if (timer == 6'(INJ_WAIT - 1)) begin
                        oe    <= 1'b1;
                        state <= S_RUN;
                    end
                S_RUN:
                    ready <= oeq_s2;
                default: ;  // S_FAIL holds until EN falls
            endcase
        end

    // Injection stays on and the blocks stay powered until the gate shows itself shut. One gate
    // each, so no decode of the state register can glitch them.
    assign inj_en = inj_q | oeq;
    assign pd     = pd_q & ~oeq;
endmodule
