// Test bench of the dual-rail early-output adders (flows/adder/lm_adder.v).
//
// 1. (RTL only, skipped with -DGLS) lm_sbfa and lm_dbfa against the paper's
//    equations (1)-(4) and (5)-(10) for every valid input, and the return to
//    the spacer in the order that tells a C-element from a gate: the operands
//    go first while the carry-in stays valid, and the sums must stay valid
//    until the carry-in goes.
// 2. The ripple adder `DUT (lm_adder8 unless -DDUT=...) on WORDS random words,
//    a spacer between every two, each input rail arriving in a random order
//    with a random gap.  Checked continuously: never both rails of an output
//    high; each output rail rises at most once per word and only while the
//    word is applied, falls at most once per spacer and only during it; a sum
//    bit never returns to the spacer while every input below it (and the
//    carry-in) is still valid, since its carry is then still valid and the
//    sum's C-elements wait for it.  Checked per word: {cout, sum} = a + b +
//    cin, and every output back at the spacer before the next word.
//    One spacer in three returns the bits from the top down with the carry-in
//    last, so that every sum is seen waiting for its carry.
// Prints the forward latency (last input rail set -> last output rail valid)
// and the spacer latency (last input rail reset -> last output rail reset),
// worst and mean over the words, then PASS or FAILED.
`timescale 1ns/1ps
`ifndef DUT
`define DUT lm_adder8
`endif
module lm_adder_tb;
    parameter N = 8;
    parameter WORDS = 1000;
    parameter SEED = 1;
    parameter GAP_PS = 200;        // up to this much between two input rails
    parameter SETTLE_PS = 3000;    // between two bits of a top-down spacer
    parameter TIMEOUT_PS = 200000; // for the outputs to follow the inputs
    localparam M = 2 * N + 1;      // dual-rail inputs: a[N], b[N], cin

    integer errors = 0, seed = SEED;

    task fail(input [8*100:1] what);
        begin
            errors = errors + 1;
            if (errors <= 10) $display("FAIL at %0t ps: %0s", $time, what);
        end
    endtask

`ifndef GLS
    // ------------------------------------------------------------ 1. units
    reg ua1 = 0, ua0 = 0, ub1 = 0, ub0 = 0, uc1 = 0, uc0 = 0;
    wire us1, us0, uco1, uco0;
    lm_sbfa u_sbfa (.a1(ua1), .a0(ua0), .b1(ub1), .b0(ub0), .cin1(uc1), .cin0(uc0),
                    .s1(us1), .s0(us0), .cout1(uco1), .cout0(uco0));
    reg A11 = 0, A10 = 0, A01 = 0, A00 = 0, B11 = 0, B10 = 0, B01 = 0, B00 = 0, CIN1 = 0, CIN0 = 0;
    wire S11, S10, S01, S00, CO1, CO0;
    lm_dbfa u_dbfa (.a11(A11), .a10(A10), .a01(A01), .a00(A00), .b11(B11), .b10(B10),
                    .b01(B01), .b00(B00), .cin1(CIN1), .cin0(CIN0),
                    .s11(S11), .s10(S10), .s01(S01), .s00(S00), .cout1(CO1), .cout0(CO0));

    task units;
        integer v, unit_errors;
        reg A1, A0, B1, B0, C1, C0;
        reg [3:0] want;
        begin
            unit_errors = errors;
            #5;                                      // C-elements from unknown to the spacer
            for (v = 0; v < 8; v = v + 1) begin
                {A1, B1, C1} = v; A0 = !A1; B0 = !B1; C0 = !C1;
                {ua1, ua0, ub1, ub0, uc1, uc0} = {A1, A0, B1, B0, C1, C0};
                #5;
                // (1)-(4), as the paper writes them
                want[3] = A0&B0&C1 | A0&B1&C0 | A1&B0&C0 | A1&B1&C1;
                want[2] = A0&B0&C0 | A0&B1&C1 | A1&B0&C1 | A1&B1&C0;
                want[1] = A0&B1&C1 | A1&B0&C1 | A1&B1&C0 | A1&B1&C1;
                want[0] = A0&B0&C0 | A0&B0&C1 | A0&B1&C0 | A1&B0&C0;
                if ({us1, us0, uco1, uco0} !== want) fail("SBFA differs from equations (1)-(4)");
                {ua1, ua0, ub1, ub0} = 0;       // operands to the spacer, carry-in valid
                #5;
                if ({us1, us0} !== want[3:2]) fail("SBFA sum left before its carry-in");
                {uc1, uc0} = 0;
                #5;
                if ({us1, us0, uco1, uco0} !== 0) fail("SBFA did not return to the spacer");
            end
            for (v = 0; v < 32; v = v + 1) begin
                {A11, A01, B11, B01, CIN1} = v;
                {A10, A00, B10, B00, CIN0} = ~v;
                #5;
                // (5)-(10), as the paper writes them
                want[3] = A11&A01&B10&B00&CIN0 | A10&A01&B11&B00&CIN0 | A11&A00&B10&B01&CIN0
                        | A10&A00&B11&B01&CIN0 | A11&A00&B11&B01&CIN1 | A11&A01&B11&B00&CIN1
                        | A10&A00&B10&B01&CIN1 | A10&A01&B10&B00&CIN1 | A10&A01&B10&B01
                        | A11&A00&B10&B00 | A10&A00&B11&B00 | A11&A01&B11&B01;
                want[2] = A11&A01&B10&B00&CIN1 | A10&A01&B11&B00&CIN1 | A11&A00&B10&B01&CIN1
                        | A10&A00&B11&B01&CIN1 | A10&A01&B10&B00&CIN0 | A10&A00&B10&B01&CIN0
                        | A11&A01&B11&B00&CIN0 | A11&A00&B11&B01&CIN0 | A11&A00&B11&B00
                        | A11&A01&B10&B01 | A10&A01&B11&B01 | A10&A00&B10&B00;
                want[1] = A01&B00&CIN0 | A00&B01&CIN0 | A00&B00&CIN1 | A01&B01&CIN1;
                want[0] = A01&B01&CIN0 | A01&B00&CIN1 | A00&B01&CIN1 | A00&B00&CIN0;
                if ({S11, S10, S01, S00} !== want) fail("DBFA sums differ from equations (5)-(8)");
                want[1] = A10&A00&B11&B01&CIN1 | A11&A00&B10&B01&CIN1 | A10&A01&B11&B00&CIN1
                        | A11&A01&B10&B00&CIN1 | A10&A01&B11&B01 | A11&A01&B10&B01 | A11&B11;
                want[0] = A11&A01&B10&B00&CIN0 | A10&A01&B11&B00&CIN0 | A11&A00&B10&B01&CIN0
                        | A10&A00&B11&B01&CIN0 | A11&A00&B10&B00 | A10&A00&B11&B00 | A10&B10;
                if ({CO1, CO0} !== want[1:0]) fail("DBFA carry differs from equations (9)-(10)");
                want = {S11, S10, S01, S00};
                {A11, A10, B11, B10} = 0;        // high operands go; bit 0 and CIN stay
                #5;
                if ({S11, S10, S01, S00} !== want) fail("DBFA high sum left before its carry");
                {A01, A00, B01, B00} = 0;        // low operands go; CIN stays
                #5;
                if ({S01, S00} !== want[1:0]) fail("DBFA low sum left before its carry-in");
                {CIN1, CIN0} = 0;
                #5;
                if ({S11, S10, S01, S00, CO1, CO0} !== 0) fail("DBFA did not return to the spacer");
            end
            if (errors == unit_errors) $display("UNITS SBFA 8 and DBFA 32 valid inputs match equations (1)-(10)");
        end
    endtask
`endif

    // ------------------------------------------------------- 2. the adder
    reg  [N-1:0] a1 = 0, a0 = 0, b1 = 0, b0 = 0;
    reg          cin1 = 0, cin0 = 0;
    wire [N-1:0] s1, s0;
    wire         cout1, cout0;
    `DUT dut (.a1(a1), .a0(a0), .b1(b1), .b0(b0), .cin1(cin1), .cin0(cin0),
              .s1(s1), .s0(s0), .cout1(cout1), .cout0(cout0));
`ifdef SDF
    initial $sdf_annotate(`SDF, dut);
`endif

    localparam INIT = 0, DATA = 1, SPACER = 2;
    integer phase = INIT;
    wire [2*N+1:0] outs = {cout1, cout0, s1, s0};   // [k] = s0[k], [N+k] = s1[k]
    reg  [2*N+1:0] prev = 0;
    integer rises [0:2*N+1];
    integer falls [0:2*N+1];
    realtime t_out;                                  // last output event

    function lower_valid(input integer k);           // every input below bit k valid
        integer j;
        begin
            lower_valid = cin1 | cin0;
            for (j = 0; j < k; j = j + 1)
                lower_valid = lower_valid & (a1[j] | a0[j]) & (b1[j] | b0[j]);
        end
    endfunction

    integer q;
    always @(outs) if (phase != INIT) begin
        if (^outs === 1'bx) fail("an output is unknown");
        if ((s1 & s0) !== 0 || (cout1 & cout0) !== 0) fail("both rails of an output are high");
        for (q = 0; q < 2 * N + 2; q = q + 1) if (outs[q] !== prev[q]) begin
            t_out = $realtime;
            if (outs[q] === 1'b1) begin
                rises[q] = rises[q] + 1;
                if (phase != DATA) fail("an output rail rose during the spacer");
                if (rises[q] > 1) fail("an output rail rose twice in one word");
            end else if (outs[q] === 1'b0) begin
                falls[q] = falls[q] + 1;
                if (phase != SPACER) fail("an output rail fell while the word was applied");
                if (falls[q] > 1) fail("an output rail fell twice in one spacer");
                if (q < 2 * N && lower_valid(q % N)) fail("a sum returned to the spacer before its carry");
            end
        end
        prev = outs;
    end

    task set_rail(input integer j, input v);
        begin
            if (j < N) begin if (v) a1[j] = 1; else a0[j] = 1; end
            else if (j < 2 * N) begin if (v) b1[j-N] = 1; else b0[j-N] = 1; end
            else begin if (v) cin1 = 1; else cin0 = 1; end
        end
    endtask

    task clear_rail(input integer j);
        begin
            if (j < N) begin a1[j] = 0; a0[j] = 0; end
            else if (j < 2 * N) begin b1[j-N] = 0; b0[j-N] = 0; end
            else begin cin1 = 0; cin0 = 0; end
        end
    endtask

    integer perm [0:M-1];
    task shuffle;                                    // Fisher-Yates
        integer j, r, t;
        begin
            for (j = 0; j < M; j = j + 1) perm[j] = j;
            for (j = M - 1; j > 0; j = j - 1) begin
                r = {$random(seed)} % (j + 1);
                t = perm[j]; perm[j] = perm[r]; perm[r] = t;
            end
        end
    endtask

    task gap; #(({$random(seed)} % (GAP_PS + 1)) / 1000.0); endtask

    task wait_outputs(input valid);                  // valid: all outputs valid, else all spacer
        begin : w
            fork
                begin
                    if (valid) wait (&(s1 | s0) && (cout1 | cout0));
                    else wait (outs === 0);
                    disable w;
                end
                begin
                    #(TIMEOUT_PS / 1000.0);
                    fail(valid ? "timeout: the outputs never all became valid"
                               : "timeout: the outputs never returned to the spacer");
                    disable w;
                end
            join
        end
    endtask

    reg [N-1:0] va, vb;
    reg vc;
    reg [N:0] got;
    integer w, i, j, k, mode;
    realtime t_in, lat, fwd_max, fwd_sum, sp_max, sp_sum, t_start;
    initial begin
`ifndef GLS
        units;
`endif
        wait_outputs(0);                             // from unknown to the spacer
        prev = outs;
        fwd_max = -1e9; sp_max = -1e9; fwd_sum = 0; sp_sum = 0;
`ifdef VCD
        $dumpfile(`VCD);
        $dumpvars(0, dut);
`endif
        t_start = $realtime;
        for (w = 0; w < WORDS && errors < 10; w = w + 1) begin
            va = {$random(seed), $random(seed)};
            vb = {$random(seed), $random(seed)};
            vc = $random(seed);
            for (i = 0; i < 2 * N + 2; i = i + 1) begin rises[i] = 0; falls[i] = 0; end
            phase = DATA;
            shuffle;
            if (w % 4 == 1)                          // one word in four: carry-in first
                for (j = 0; j < M; j = j + 1) if (perm[j] == 2 * N) begin perm[j] = perm[0]; perm[0] = 2 * N; end
            for (j = 0; j < M; j = j + 1) begin
                gap;
                k = perm[j];
                set_rail(k, k < N ? va[k] : k < 2 * N ? vb[k-N] : vc);
            end
            t_in = $realtime;
            wait_outputs(1);
            #0.001;                                  // let the monitor see the last event
            lat = t_out - t_in;
            fwd_sum = fwd_sum + lat; if (lat > fwd_max) fwd_max = lat;
            got = {cout1, s1};
            if (got !== va + vb + vc || s0 !== ~s1 || cout0 !== ~cout1)
                fail("wrong sum or carry");
            #1;
            phase = SPACER;
            mode = w % 3;
            if (mode == 1) begin                     // top down, carry-in last
                for (k = N - 1; k >= 0; k = k - 1) begin
                    if ({$random(seed)} % 2) begin clear_rail(k); gap; clear_rail(N + k); end
                    else begin clear_rail(N + k); gap; clear_rail(k); end
                    #(SETTLE_PS / 1000.0);
                end
                clear_rail(2 * N);
            end else begin                           // random order
                shuffle;
                for (j = 0; j < M; j = j + 1) begin gap; clear_rail(perm[j]); end
            end
            t_in = $realtime;
            wait_outputs(0);
            #0.001;
            lat = t_out - t_in;
            sp_sum = sp_sum + lat; if (lat > sp_max) sp_max = lat;
            #1;
        end
        $display("WORDS %0d in %0.3f ns", w, $realtime - t_start);
        $display("LATENCY forward worst %0.4f mean %0.4f ns; spacer worst %0.4f mean %0.4f ns",
                 fwd_max, fwd_sum / w, sp_max, sp_sum / w);
        if (errors == 0 && w == WORDS) $display("PASS %0d words", w);
        else $display("FAILED with %0d errors", errors);
        $finish;
    end
endmodule
