// Test bench of lm_block (flows/block/lm_block.v), for the RTL with our models
// and for the routed netlist with SDF.  A 4-phase producer sends NTOK random
// 3-bit tokens, raising the rails of a token and dropping them back to spacer
// in random order with random skew; a 4-phase consumer acknowledges after a
// random wait.  Checked: the first token out is the one stage 2 holds at reset
// (3'b101), then the tokens in order; no bit ever has both rails high; the
// flags follow the C-element rules of the issue at every step of the
// handshake (plus input only lets Y rise, minus input only lets it fall).
`timescale 1ns/10ps
module lm_block_tb;
    parameter NTOK = 200;
    parameter SEED = 1;
    reg rst_n = 0, out_ack = 0, go = 0, keep = 0;
    reg [2:0] in0 = 0, in1 = 0;
    wire in_ack, flag_p2, flag_m2, flag_p3, flag_m3;
    wire [2:0] out0, out1;
    integer seed = SEED, errors = 0, sent = 0, got = 0, k;
    reg [2:0] expect_q [0:NTOK];

    lm_block dut (.rst_n(rst_n), .in0(in0), .in1(in1), .in_ack(in_ack), .out0(out0), .out1(out1),
                  .out_ack(out_ack), .go(go), .keep(keep),
                  .flag_p2(flag_p2), .flag_m2(flag_m2), .flag_p3(flag_p3), .flag_m3(flag_m3));

`ifdef SDF
    initial $sdf_annotate(`SDF, dut);
`endif

    task fail(input [8*64-1:0] what);
        begin
            errors = errors + 1;
            if (errors < 10) $display("FAIL at %0t ns: %0s", $time, what);
        end
    endtask

    // Both rails of a bit high: never, anywhere we can see.
    always @(out0 or out1) if (rst_n && (out0 & out1)) fail("both rails of an output bit high");
    always @(in0 or in1) if (in0 & in1) fail("test bench drove both rails");

    task skew; begin #($urandom(seed) % 3); end endtask

    // Producer: one rail per bit up in random order, wait for the ack, all down in random order.
    reg [2:0] v, order;
    integer i;
    initial begin
        wait (rst_n);
        for (k = 0; k < NTOK; k = k + 1) begin
            v = $urandom(seed);
            expect_q[k + 1] = v;
            wait (!in_ack);
            skew;
            order = $urandom(seed) % 6;
            for (i = 0; i < 3; i = i + 1) begin
                skew;
                case ((i + order) % 3)
                    0: if (v[0]) in1[0] = 1; else in0[0] = 1;
                    1: if (v[1]) in1[1] = 1; else in0[1] = 1;
                    2: if (v[2]) in1[2] = 1; else in0[2] = 1;
                endcase
            end
            wait (in_ack);
            skew;
            for (i = 0; i < 3; i = i + 1) begin
                skew;
                case ((i + order + 1) % 3)
                    0: begin in0[0] = 0; in1[0] = 0; end
                    1: begin in0[1] = 0; in1[1] = 0; end
                    2: begin in0[2] = 0; in1[2] = 0; end
                endcase
            end
            sent = sent + 1;
        end
    end

    // Consumer, with the flag checks at each settled step.
    wire [2:0] valid = out0 | out1;
    reg [2:0] word;
    reg go_at_rise;
    initial begin
        expect_q[0] = 3'b101;      // the token stage 2 holds at reset
        #20 rst_n = 1;
        while (got < NTOK + 1) begin
            go = $urandom(seed) % 2;
            go_at_rise = go;
            wait (valid == 3'b111);
            #5;
            word = out1;
            if (word !== expect_q[got]) begin
                fail("wrong token");
                $display("  token %0d: got %b, expected %b", got, word, expect_q[got]);
            end
            // valid: the plus flags rose only if go was high; the minus flags rose
            if (flag_p3 !== go_at_rise || flag_p2 !== go_at_rise) fail("plus flag on a valid word");
            if (flag_m3 !== 1 || flag_m2 !== 1) fail("minus flag on a valid word");
            go = 1; #5;
            if (flag_p3 !== 1 || flag_p2 !== 1) fail("plus flag did not rise with go");
            go = 0; #5;
            if (flag_p3 !== 1 || flag_p2 !== 1) fail("plus flag did not keep when go fell");
            keep = $urandom(seed) % 2;
            #($urandom(seed) % 8);
            out_ack = 1;
            wait (valid == 3'b000);
            #5;
            if (flag_p3 !== 0 || flag_p2 !== 0) fail("plus flag did not fall on spacer");
            if (flag_m3 !== keep || flag_m2 !== keep) fail("minus flag on spacer");
            keep = 0; #5;
            if (flag_m3 !== 0 || flag_m2 !== 0) fail("minus flag did not fall when keep fell");
            got = got + 1;
            #($urandom(seed) % 8);
            out_ack = 0;
        end
        #20;
        if (sent != NTOK) fail("producer did not finish");
        if (errors == 0) $display("PASS %0d tokens", got);
        else $display("FAILED with %0d errors", errors);
        $finish;
    end

    initial begin
        #(NTOK * 400 + 2000);
        $display("FAILED: timeout after %0d tokens", got);
        $finish;
    end
endmodule
