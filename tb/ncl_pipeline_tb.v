// Four-phase testbench of the NCL pipeline block. We write the configuration steps of +config
// under reset, read each write back on cfg_q and then release RESET_B. With a pin delay draw
// (+delay_seed, +skew_ns) the writes and the first token wait out the draw's longest delay. The tokens of +tokens are
// sent one at a time, and the receiver acknowledges each after a random delay. It expects them
// in order, with bit 0's rails crossed when cfg_q[INVERT_CFG] read 1 at the release and bit 1's
// when cfg_q[INVERT1_CFG] did. When
// cfg_q[ENABLE_CFG] read 0 there, output bit 1 is parked: the receiver works on bit 0 alone and
// the parked pair must stay NULL. Output bit 0 is the majority of bits 0 and 1 (as the block
// passes them) and cfg_q[CARRY_CFG] at the release: bit 0 AND bit 1 for 0, OR for 1.
`timescale 1ns / 1ps
module ncl_pipeline_tb;
    localparam MAX_TOKENS = 1024;
    localparam RESET_NS   = 20;
    localparam SEND_NS    = 1;
    localparam TIMEOUT_NS = 100000;  // tokens still missing then count as dropped
    localparam WE_NS      = 5;
    localparam MAX_STEPS  = 64;
    localparam INVERT_CFG = 0;       // cfg_q bit whose 1 crosses data bit 0's rails
    localparam ENABLE_CFG = 1;       // cfg_q bit whose 0 parks output bit 1 at NULL
    localparam CARRY_CFG  = 2;       // cfg_q bit, the third input of bit 0's majority
    localparam INVERT1_CFG = 3;      // cfg_q bit whose 1 crosses data bit 1's rails

    reg  [1:0] in_t, in_f;
    reg        out_ack, RESET_B;
    wire [1:0] out_t, out_f;
    wire       in_ack;
    reg        released;             // x/z checks start here
    reg  [3:0] cfg_d;
    reg        cfg_we;
    wire [3:0] cfg_q;

    ncl_pipeline dut (.in_t(in_t), .in_f(in_f), .in_ack(in_ack), .out_t(out_t), .out_f(out_f),
                      .out_ack(out_ack), .RESET_B(RESET_B), .cfg_d(cfg_d), .cfg_we(cfg_we),
                      .cfg_q(cfg_q));

    reg [4:0] steps [0:MAX_STEPS - 1];
    integer   config_writes, config_errors, n;
    integer   invert;                // cfg_q[INVERT_CFG] at the release, -1 if x or z
    integer   enable;                // cfg_q[ENABLE_CFG] at the release, -1 if x or z
    integer   carry;                 // cfg_q[CARRY_CFG] at the release, -1 if x or z
    integer   invert1;               // cfg_q[INVERT1_CFG] at the release, -1 if x or z
    reg [1:0] pairs;                 // output bits the receiver waits for
    reg [3:0] rails;                 // token rails it checks, as {t1, t0, f1, f0}
    integer   park_errors;
    reg [8*1024-1:0] config_file;

    reg [3:0] tokens [0:MAX_TOKENS - 1];
    integer   count, sent, received, order_errors, invalid, xz_inputs, seed, k;
    reg [8*1024-1:0] file;
    integer   delay_seed;            // of the pin delay draw, -1 for none
    real      skew;                  // its longest pin delay, ns
    integer   failed_wave;           // the first wave that failed, -1 for none
    reg [1:0] failed_pairs;          // and its output pairs
    reg       draining;              // the receiver waits for NULL

    // the first failure names its wave and pairs; a pair read as x or z is named too
    task failed(input [1:0] which);
        if (failed_wave < 0) begin
            failed_wave = received;
            failed_pairs = {which[1] !== 1'b0, which[0] !== 1'b0};
        end
    endtask

    // instance checks, written from the netlist under test
    `include "checks.vh"

    // release, reading back the settings
    task release_reset;
        begin
            invert = (cfg_q[INVERT_CFG] === 1'b1) ? 1 : (cfg_q[INVERT_CFG] === 1'b0) ? 0 : -1;
            enable = (cfg_q[ENABLE_CFG] === 1'b1) ? 1 : (cfg_q[ENABLE_CFG] === 1'b0) ? 0 : -1;
            carry = (cfg_q[CARRY_CFG] === 1'b1) ? 1 : (cfg_q[CARRY_CFG] === 1'b0) ? 0 : -1;
            invert1 = (cfg_q[INVERT1_CFG] === 1'b1) ? 1 : (cfg_q[INVERT1_CFG] === 1'b0) ? 0 : -1;
            pairs = (enable == 0) ? 2'b01 : 2'b11;
            rails = (enable == 0) ? 4'b0101 : 4'b1111;
            RESET_B = 1'b1;
            released = 1'b1;
        end
    endtask

    // output pairs
    always @(out_t or out_f)
        if (released && (|(out_t & out_f) === 1'b1)) begin
            invalid = invalid + 1;
            failed(out_t & out_f);
            $display("INVALID at %0t ns: out_t %b out_f %b", $time, out_t, out_f);
        end

    // parked pair, from the release on
    always @(out_t[1] or out_f[1] or released)
        if (released && enable == 0 && {out_t[1], out_f[1]} !== 2'b00) begin
            park_errors = park_errors + 1;
            failed(2'b10);
            $display("PARK at %0t ns: out_t[1] %b out_f[1] %b", $time, out_t[1], out_f[1]);
        end

    initial begin
        in_t = 2'b00; in_f = 2'b00; out_ack = 1'b1; RESET_B = 1'b0; released = 1'b0;
        cfg_d = 4'b0000; cfg_we = 1'b0; config_writes = 0; config_errors = 0; invert = -1;
        enable = -1; carry = -1; invert1 = -1; pairs = 2'b11; rails = 4'b1111; park_errors = 0;
        sent = 0; received = 0; order_errors = 0; invalid = 0; xz_inputs = 0;
        failed_wave = -1; failed_pairs = 2'b00; draining = 1'b0;
        if (!$value$plusargs("delay_seed=%d", delay_seed)) delay_seed = -1;
        if (!$value$plusargs("skew_ns=%f", skew)) skew = 0.0;
        for (k = 0; k < MAX_TOKENS; k = k + 1) tokens[k] = 4'bxxxx;
        if (!$value$plusargs("tokens=%s", file)) begin
            $display("ERROR: no +tokens=FILE");
            $finish;
        end
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $readmemb(file, tokens);
        count = 0;
        while (count < MAX_TOKENS && tokens[count] !== 4'bxxxx) count = count + 1;
        for (n = 0; n < MAX_STEPS; n = n + 1) steps[n] = 5'bxxxxx;
        if (!$value$plusargs("config=%s", config_file)) begin
            $display("ERROR: no +config=FILE");
            $finish;
        end
        $readmemb(config_file, steps);
        #(RESET_NS);
        // configuration under reset
        for (n = 0; n < MAX_STEPS && steps[n] !== 5'bxxxxx; n = n + 1) begin
            if (steps[n][4] === 1'b1) begin
                release_reset;
            end else begin
                cfg_d = steps[n][3:0];
                #(1 + skew) cfg_we = 1'b1;
                #(WE_NS + skew) cfg_we = 1'b0;
                #(2 + skew);
                config_writes = config_writes + 1;
                if (cfg_q !== steps[n][3:0]) begin
                    config_errors = config_errors + 1;
                    $display("CONFIG at %0t ns: wrote %b, read %b", $time, steps[n][3:0], cfg_q);
                end
            end
        end
        if (!released) release_reset;
    end

    // sender
    initial begin
        wait (released);
        #(skew);
        for (k = 0; k < count; k = k + 1) begin
            wait (in_ack === 1'b1);
            #(SEND_NS) {in_t, in_f} = tokens[k];
            sent = sent + 1;
            wait (in_ack === 1'b0);
            #(SEND_NS) {in_t, in_f} = 4'b0000;
        end
    end

    // receiver
    // Acknowledging on bit 0 alone while bit 1 is parked relies on stage 4's bit 1 registers
    // changing no later than bit 0's, which holds because bit 0 also passes the mux and the carry.
    initial begin : receiver
        reg [3:0] want;
        reg       bit0;
        wait (released);
        forever begin
            wait (((out_t ^ out_f) & pairs) === pairs);
            want = tokens[received];
            if (invert == 1) want = {want[3], want[0], want[1], want[2]};
            if (invert1 == 1) want = {want[1], want[2], want[3], want[0]};
            bit0 = (carry == 1) ? (want[2] | want[3]) : (want[2] & want[3]);
            want = {want[3], bit0, want[1], ~bit0};
            if (received >= count || ({out_t, out_f} & rails) !== (want & rails)) begin
                order_errors = order_errors + 1;
                failed({|({out_t[1], out_f[1]} ^ {want[3], want[1]}),
                        |({out_t[0], out_f[0]} ^ {want[2], want[0]})} & pairs);
                $display("ORDER at %0t ns: token %0d is %b%b, expected %b", $time, received,
                         out_t, out_f, want);
            end
            received = received + 1;
            #($unsigned($random(seed)) % 4) out_ack = 1'b0;
            draining = 1'b1;
            wait (((out_t | out_f) & pairs) === 2'b00);
            draining = 1'b0;
            #($unsigned($random(seed)) % 4) out_ack = 1'b1;
        end
    end

    // figures
    initial begin : finish
        wait (released);
        fork
            wait (count > 0 && received >= count && ((out_t | out_f) & pairs) === 2'b00
                  && in_ack === 1'b1);
            #(TIMEOUT_NS);
        join_any
        #(10);
        if (received < count)   // the pairs the receiver still waits for
            failed(draining ? ((out_t | out_f) & pairs) : (~(out_t ^ out_f) & pairs));
        if (xz_inputs > 0 || config_errors > 0) failed(pairs);
        $display("delay_seed = %0d", delay_seed);
        $display("failed_wave = %0d", failed_wave);
        $display("failed_pairs = %0d", failed_pairs);
        $display("tokens_sent = %0d", sent);
        $display("tokens_received = %0d", received);
        $display("tokens_dropped = %0d", count - received);
        $display("order_errors = %0d", order_errors);
        $display("invalid_pairs = %0d", invalid);
        $display("xz_inputs = %0d", xz_inputs);
        $display("config_writes = %0d", config_writes);
        $display("config_errors = %0d", config_errors);
        $display("invert = %0d", invert);
        $display("enable = %0d", enable);
        $display("carry = %0d", carry);
        $display("invert1 = %0d", invert1);
        $display("park_errors = %0d", park_errors);
        if (count > 0 && received == count && order_errors == 0 && invalid == 0 && xz_inputs == 0
            && config_writes > 0 && config_errors == 0 && invert >= 0 && enable >= 0 && carry >= 0
            && invert1 >= 0 && park_errors == 0)
            $display("RESULT PASS");
        else
            $display("RESULT FAIL");
        $finish;
    end
endmodule
