// corr_seq_tb: self-checking bench of the capture sequencer (bench `logic`,
// figure logic.failures).
//
// rtl/corr_seq.sv and its reference model (corr_seq_ref.sv, written from the
// architecture's text) see the same inputs. At every input change, CLK's
// edges included, the bench waits SETTLE for the outputs and compares EN,
// SEL and DONE. Each mismatch is one failure and prints a line with the
// time, the case, the signal, the expected and the got value; a case that
// compares nothing, or does not run to its end, is one failure too.
//
// Timing (architecture, section 5): CLK 8 MHz (125 ns), rising at
// 62.5 ns + k 125 ns; RST 40 ns high, falling 40.5 ns after one rising CLK
// edge and 84.5 ns before the next, so it rises just after a CLK edge and no
// edge comes while it is high. The bench lets RST fall 40.1 to 40.9 ns after
// an edge (40.51 ns as bench/seq.sp; the ends of the range in
// clk_near_rst_fall)
// and RANGE and PD change away from CLK's and RST's edges. PD's timing is not
// bound by the architecture; the bench keeps it 2 ns or more from any other
// edge, so the result never hangs on the order of two events in one step.
//
// Directed cases first, then fixed-seed random sequences: three processes
// (RST captures, PD pulses, RANGE changes), each with a count of actions,
// drawn by xorshift32 from a fixed list of seeds. Output lines, one of:
//   case NAME                        a case begins
//   mismatch at T ns, case C, S: expected E, got G
//   undecided at T ns, case C, S: the reference model has no value
//   short case at T ns, case C: WHAT
//   checked C: N comparisons, DONE rises: S in short range, L in long
//   cases run: N of M
//   failures = N
//   end of logic bench

`timescale 1ns/1ps

module corr_seq_tb;

    localparam real T_PRF   = 125.0;   // 8 MHz PRF
    localparam real T_RST   = 40.0;    // RST high time
    localparam real T_FALL  = 40.51;   // RST's fall after a rising CLK edge (bench/seq.sp)
    localparam real T_RNG   = 20.0;    // host sets RANGE this long after the edge before RST
    localparam real SETTLE  = 0.1;     // outputs compared this long after an input change

    localparam int N_DIRECTED = 12;
    localparam int N_SEEDS    = 8;
    localparam int CASES_PLANNED = N_DIRECTED + N_SEEDS;

    // random sequences: actions of each process, per seed
    localparam int N_CAPTURES = 120;   // RST pulses, 0 to 10 periods apart
    localparam int N_PD       = 30;    // PD pulses, 2 to 30 periods apart, 1 to 4 periods long
    localparam int N_RANGE    = 250;   // RANGE changes, 1 to 4 periods apart

    int unsigned SEEDS [0:N_SEEDS-1] = '{32'd1, 32'd7, 32'd42, 32'd1234,
                                         32'd2718, 32'd31415, 32'd65537, 32'd99991};

    logic CLK = 1'b0;
    logic RST = 1'b0;
    logic RANGE = 1'b0;
    logic PD;                          // unknown until the first case's PD

    logic en_dut, sel_dut, done_dut;
    logic en_ref, sel_ref, done_ref;

    corr_seq dut (.CLK(CLK), .RST(RST), .RANGE(RANGE), .PD(PD),
                  .EN(en_dut), .SEL(sel_dut), .DONE(done_dut));

    corr_seq_ref u_ref (.CLK(CLK), .RST(RST), .RANGE(RANGE), .PD(PD),
                        .EN(en_ref), .SEL(sel_ref), .DONE(done_ref));

    // ---- clock: stops when the last case has ended ----
    bit running = 1'b1;
    initial begin
        #(T_PRF / 2);
        while (running) begin
            CLK = 1'b1;
            #(T_PRF / 2);
            CLK = 1'b0;
            #(T_PRF / 2);
        end
    end

    // ---- checker ----
    int    failures    = 0;
    int    cases_done  = 0;
    int    case_checks = 0;
    int    done_short  = 0;   // DONE rises in the reference, per case, by range
    int    done_long   = 0;
    bit    checking    = 1'b0;
    string case_name   = "none";

    task automatic compare(input string sig, input logic expected, input logic got);
        if (expected !== 1'b0 && expected !== 1'b1) begin
            failures++;
            $display("undecided at %0.3f ns, case %s, %s: the reference model has no value",
                     $realtime, case_name, sig);
        end else if (got !== expected) begin
            failures++;
            $display("mismatch at %0.3f ns, case %s, %s: expected %b, got %b",
                     $realtime, case_name, sig, expected, got);
        end
    endtask

    task automatic check_after_settle;
        #(SETTLE);
        case_checks++;
        compare("EN", en_ref, en_dut);
        compare("SEL", sel_ref, sel_dut);
        compare("DONE", done_ref, done_dut);
    endtask

    always @(CLK or RST or RANGE or PD)
        if (checking)
            fork
                check_after_settle;
            join_none

    always @(posedge done_ref)
        if (sel_ref) done_long++;
        else         done_short++;

    // ---- case frame ----
    task automatic case_begin(input string name);
        @(posedge CLK);
        #(10.0) PD = 1'b1;        // every case starts from power-down
        #(30.0) PD = 1'b0;
        RST = 1'b0;
        case_name   = name;
        case_checks = 0;
        done_short  = 0;
        done_long   = 0;
        checking    = 1'b1;
        $display("case %s", name);
    endtask

    // exp_short, exp_long: captures that the case completes in each range,
    // counted on the reference model's DONE (a check of the model and of the
    // case itself); -1 where the case does not fix them
    task automatic case_end(input int exp_short, input int exp_long);
        repeat (2) @(posedge CLK);
        #(SETTLE * 5);
        if (case_checks == 0) begin
            failures++;
            $display("short case at %0.3f ns, case %s: no comparison made", $realtime, case_name);
        end
        if (exp_short >= 0 && (done_short != exp_short || done_long != exp_long)) begin
            failures++;
            $display("short case at %0.3f ns, case %s: DONE rose %0d times in short range and %0d in long, %0d and %0d planned",
                     $realtime, case_name, done_short, done_long, exp_short, exp_long);
        end
        $display("checked %s: %0d comparisons, DONE rises: %0d in short range, %0d in long",
                 case_name, case_checks, done_short, done_long);
        cases_done++;
    endtask

    // ---- stimulus helpers: times are offsets from a rising CLK edge ----
    task automatic edges(input int n);
        repeat (n) @(posedge CLK);
    endtask

    // RANGE set T_RNG after the next edge; RST high from (T_RST - fall) before
    // the edge after that to `fall` after it. Returns at RST's fall.
    task automatic capture(input logic rng, input real fall = T_FALL);
        @(posedge CLK);
        #(T_RNG) RANGE = rng;
        #(T_PRF - T_RNG - (T_RST - fall)) RST = 1'b1;
        #(T_RST) RST = 1'b0;
    endtask

    // as capture, without touching RANGE
    task automatic rst_pulse(input real fall = T_FALL);
        @(posedge CLK);
        #(T_PRF - (T_RST - fall)) RST = 1'b1;
        #(T_RST) RST = 1'b0;
    endtask

    // ---- directed cases ----
    task automatic case_short_capture;
        case_begin("short_capture");
        capture(1'b0);
        edges(4);
        case_end(1, 0);
    endtask

    task automatic case_long_capture;
        case_begin("long_capture");
        capture(1'b1);
        edges(11);
        case_end(0, 1);
    endtask

    // each RST rises just before the edge after DONE's
    task automatic case_back_to_back;
        case_begin("back_to_back");
        capture(1'b0);
        capture(1'b0);
        capture(1'b1);
        edges(7);
        capture(1'b1);
        edges(7);
        capture(1'b0);
        capture(1'b1);
        edges(10);
        case_end(3, 3);
    endtask

    task automatic case_rst_during_capture;
        case_begin("rst_during_capture");
        capture(1'b1);
        edges(3);
        capture(1'b1);            // 4 edges counted, then a new long capture
        edges(10);
        capture(1'b1);
        edges(5);
        capture(1'b0);            // long cut after 6 edges, then a short one
        edges(3);
        capture(1'b0);
        capture(1'b1);            // RST in the period after a short RST's fall
        capture(1'b1);
        capture(1'b0);
        edges(10);
        case_end(3, 1);
    endtask

    task automatic case_pd_during_capture;
        case_begin("pd_during_capture");
        capture(1'b1);
        edges(4);
        #(30.0) PD = 1'b1;        // mid long capture, across three edges
        #(300.0) PD = 1'b0;
        edges(4);                 // no RST since PD: nothing counts
        capture(1'b1);
        edges(10);
        capture(1'b0);
        #(20.0) PD = 1'b1;        // before the short capture's edge
        #(50.0) PD = 1'b0;
        edges(3);
        capture(1'b0);
        edges(3);
        case_end(1, 1);
    endtask

    task automatic case_pd_during_rst;
        realtime e;
        case_begin("pd_during_rst");
        // PD rises while RST is high and falls after it
        @(posedge CLK); e = $realtime;
        #(e + T_RNG - $realtime) RANGE = 1'b1;
        #(e + T_PRF - (T_RST - T_FALL) - $realtime) RST = 1'b1;
        #(e + T_PRF + 10.0 - $realtime) PD = 1'b1;
        #(e + T_PRF + T_FALL - $realtime) RST = 1'b0;
        #(e + T_PRF + 60.0 - $realtime) PD = 1'b0;
        edges(4);
        // PD rises before RST and falls while RST is high
        @(posedge CLK); e = $realtime;
        #(e + 50.0 - $realtime) PD = 1'b1;
        #(e + T_PRF - (T_RST - T_FALL) - $realtime) RST = 1'b1;
        #(e + T_PRF + 20.0 - $realtime) PD = 1'b0;
        #(e + T_PRF + T_FALL - $realtime) RST = 1'b0;
        edges(10);
        // PD pulse inside RST, RANGE moving while PD is high
        @(posedge CLK); e = $realtime;
        #(e + T_RNG - $realtime) RANGE = 1'b0;
        #(e + T_PRF - (T_RST - T_FALL) - $realtime) RST = 1'b1;
        #(e + T_PRF + 5.0 - $realtime) PD = 1'b1;
        #(e + T_PRF + 15.0 - $realtime) RANGE = 1'b1;
        #(e + T_PRF + 25.0 - $realtime) PD = 1'b0;
        #(e + T_PRF + T_FALL - $realtime) RST = 1'b0;
        edges(10);
        case_end(0, 2);
    endtask

    task automatic case_range_during_rst;
        realtime e;
        case_begin("range_during_rst");
        // ends high: long
        @(posedge CLK); e = $realtime;
        #(e + T_RNG - $realtime) RANGE = 1'b0;
        #(e + T_PRF - (T_RST - T_FALL) - $realtime) RST = 1'b1;
        #(e + T_PRF + 5.0 - $realtime) RANGE = 1'b1;
        #(e + T_PRF + 15.0 - $realtime) RANGE = 1'b0;
        #(e + T_PRF + 25.0 - $realtime) RANGE = 1'b1;
        #(e + T_PRF + T_FALL - $realtime) RST = 1'b0;
        #(e + T_PRF + 70.0 - $realtime) RANGE = 1'b0;   // SEL holds from here on
        #(e + 3 * T_PRF + 30.0 - $realtime) RANGE = 1'b1;
        #(e + 5 * T_PRF + 90.0 - $realtime) RANGE = 1'b0;
        edges(6);
        // ends low: short
        @(posedge CLK); e = $realtime;
        #(e + T_RNG - $realtime) RANGE = 1'b1;
        #(e + T_PRF - (T_RST - T_FALL) - $realtime) RST = 1'b1;
        #(e + T_PRF + 10.0 - $realtime) RANGE = 1'b0;
        #(e + T_PRF + 20.0 - $realtime) RANGE = 1'b1;
        #(e + T_PRF + 30.0 - $realtime) RANGE = 1'b0;
        #(e + T_PRF + T_FALL - $realtime) RST = 1'b0;
        #(e + T_PRF + 50.0 - $realtime) RANGE = 1'b1;
        edges(10);
        case_end(1, 1);
    endtask

    // RST's fall at the ends of the bench's range: 40.1 ns after an edge
    // (84.9 before the next) and 40.9 ns (84.1 before the next)
    task automatic case_clk_near_rst_fall;
        case_begin("clk_near_rst_fall");
        capture(1'b0, 40.1);
        edges(2);
        capture(1'b1, 40.1);
        edges(9);
        capture(1'b0, 40.9);
        edges(2);
        capture(1'b1, 40.9);
        edges(9);
        capture(1'b1, 40.1);
        capture(1'b0, 40.9);
        capture(1'b1, 40.9);
        edges(9);
        case_end(3, 3);
    endtask

    task automatic case_done_holds;
        case_begin("done_holds");
        capture(1'b0);
        edges(3);
        #(30.0) RANGE = 1'b1;
        edges(20);
        capture(1'b1);
        edges(12);
        #(70.0) RANGE = 1'b0;
        edges(15);
        case_end(1, 1);
    endtask

    task automatic case_pd_after_done;
        case_begin("pd_after_done");
        capture(1'b1);
        edges(9);
        #(30.0) PD = 1'b1;
        #(200.0) PD = 1'b0;
        edges(3);
        capture(1'b0);
        edges(2);
        #(90.0) PD = 1'b1;
        #(30.0) PD = 1'b0;
        edges(3);
        case_end(1, 1);
    endtask

    task automatic case_no_rst_after_pd;
        case_begin("no_rst_after_pd");
        #(30.0) RANGE = 1'b1;
        edges(6);
        #(50.0) RANGE = 1'b0;
        edges(3);
        capture(1'b1);
        edges(10);
        case_end(0, 1);
    endtask

    // RST pulses in consecutive periods, the range flipping each time
    task automatic case_rst_every_period;
        case_begin("rst_every_period");
        repeat (6) begin
            capture(1'b1);
            capture(1'b0);
        end
        edges(4);
        case_end(6, 0);
    endtask

    // ---- random sequences ----
    function automatic int unsigned xs32(input int unsigned s);
        s ^= s << 13;
        s ^= s >> 17;
        s ^= s << 5;
        return s;
    endfunction

    // an offset from a rising edge for PD (frac 0.25) or RANGE (frac 0.75):
    // 3.25 to 121.75 ns, 2 ns or more from CLK's edges (0, 62.5), RST's rise
    // (0.1 to 0.9) and fall (40.1 to 40.9) and a capture's RANGE (20.0)
    function automatic real offset(input int unsigned r, input real frac);
        int n;
        n = 3 + r % 100;                             // 3 .. 102
        if (n >= 18 && n <= 22)      n += 99;        // 117 .. 121
        else if (n >= 38 && n <= 42) n += 70;        // 108 .. 112
        else if (n >= 60 && n <= 64) n += 52;        // 112 .. 116
        return n + frac;
    endfunction

    task automatic rst_process(input int unsigned seed);
        int unsigned s;
        s = seed;
        repeat (N_CAPTURES) begin
            s = xs32(s);
            edges(s % 11);
            s = xs32(s);
            if (s % 2)
                capture(s[8], 40.1 + (s[15:12] % 9) * 0.1);
            else
                rst_pulse(40.1 + (s[15:12] % 9) * 0.1);
        end
    endtask

    task automatic pd_process(input int unsigned seed);
        int unsigned s;
        s = seed;
        repeat (N_PD) begin
            s = xs32(s);
            edges(2 + s % 29);
            s = xs32(s);
            #(offset(s, 0.25)) PD = 1'b1;
            s = xs32(s);
            edges(1 + s % 4);
            s = xs32(s);
            #(offset(s, 0.25)) PD = 1'b0;
        end
    endtask

    task automatic range_process(input int unsigned seed);
        int unsigned s;
        s = seed;
        repeat (N_RANGE) begin
            s = xs32(s);
            edges(1 + s % 4);
            s = xs32(s);
            #(offset(s, 0.75)) RANGE = ~RANGE;
        end
    endtask

    task automatic case_random(input int unsigned seed);
        string name;
        name = $sformatf("random_seed_%0d", seed);
        case_begin(name);
        fork
            rst_process(seed);
            pd_process(seed ^ 32'h5bd1e995);
            range_process(seed ^ 32'h9e3779b9);
        join
        edges(10);
        // a sequence that never completed a capture of each range proves little
        if (done_short == 0 || done_long == 0) begin
            failures++;
            $display("short case at %0.3f ns, case %s: DONE rises: %0d in short range, %0d in long",
                     $realtime, case_name, done_short, done_long);
        end
        case_end(-1, -1);
    endtask

    // ---- the run ----
    initial begin
        case_short_capture;
        case_long_capture;
        case_back_to_back;
        case_rst_during_capture;
        case_pd_during_capture;
        case_pd_during_rst;
        case_range_during_rst;
        case_clk_near_rst_fall;
        case_done_holds;
        case_pd_after_done;
        case_no_rst_after_pd;
        case_rst_every_period;
        foreach (SEEDS[i])
            case_random(SEEDS[i]);

        checking = 1'b0;
        running  = 1'b0;
        $display("cases run: %0d of %0d", cases_done, CASES_PLANNED);
        if (cases_done != CASES_PLANNED)
            failures += (cases_done < CASES_PLANNED) ? CASES_PLANNED - cases_done
                                                    : cases_done - CASES_PLANNED;
        $display("failures = %0d", failures);
        $display("end of logic bench");
        $finish(0);
    end

endmodule
