// Four-phase testbench of the 2 by 2 NCL array. We write each tile's word of +config under
// reset and release RESET_B after the last write. Each live input pair is its own channel,
// which sends the waves of +vectors with random handshake delays; a carry input comes LATE_NS
// after the others. Each acknowledge group of live output pairs checks every wave against the
// reference of +vectors, which avlatch.fabric.config computes from the routing description.
`timescale 1ns / 1ps
module ncl_array_tb;
    localparam MAX_WAVES  = 256;
    localparam RESET_NS   = 20;
    localparam WE_NS      = 5;
    localparam LATE_NS    = 20;      // a carry input's lag behind the ack that asks for it
    localparam SETTLE_NS  = 200;     // after the last wave, for a wave taken twice to show
    localparam TIMEOUT_NS = 200000;  // waves still missing then count as lost

    // channels: inputs x_0 x_1 y_0 y_1 ci_0 ci_1, outputs z_0 z_1 zs_0 zs_1 co_0 co_1
    reg  [5:0] in_t, in_f;
    wire [5:0] in_ack;
    wire [5:0] out_t, out_f;
    reg  [3:0] group_ack;            // z_ack[0], z_ack[1], s_ack[0], s_ack[1]
    reg        RESET_B, released;
    reg  [10:0] cfg_d;
    reg  [3:0] cfg_we;

    ncl_array dut (.x_t(in_t[1:0]), .x_f(in_f[1:0]), .x_ack(in_ack[1:0]),
                   .y_t(in_t[3:2]), .y_f(in_f[3:2]), .y_ack(in_ack[3:2]),
                   .ci_t(in_t[5:4]), .ci_f(in_f[5:4]), .ci_ack(in_ack[5:4]),
                   .z_t(out_t[1:0]), .z_f(out_f[1:0]), .z_ack(group_ack[1:0]),
                   .zs_t(out_t[3:2]), .zs_f(out_f[3:2]),
                   .co_t(out_t[5:4]), .co_f(out_f[5:4]), .s_ack(group_ack[3:2]),
                   .cfg_d(cfg_d), .cfg_we(cfg_we), .RESET_B(RESET_B));

    // each output pair's acknowledge group
    function integer group_of(input integer pair);
        group_of = (pair < 2) ? pair : 2 + (pair % 2);
    endfunction

    reg  [10:0] words [0:3];
    reg  [11:0] vectors [0:MAX_WAVES - 1];   // {expected outputs, inputs}
    reg  [5:0]  live_in, live_out;
    integer     waves, seed, delay_seed, config_writes, n;
    real        skew;
    integer     sent [0:5];
    integer     received [0:3];
    integer     wrong_values, invalid, xz_inputs, failed_wave;
    reg  [5:0]  failed_outputs;
    reg  [8*1024-1:0] file;

    // the first failure names its wave and output pairs
    task failed(input integer wave, input [5:0] pairs);
        if (failed_wave < 0) begin
            failed_wave = wave;
            failed_outputs = pairs;
        end
    endtask

    // instance checks, written from the netlist under test
    `include "checks.vh"

    // output pairs
    always @(out_t or out_f)
        if (released && (|(out_t & out_f) === 1'b1)) begin
            invalid = invalid + 1;
            failed(received[0], out_t & out_f);
            $display("INVALID at %0t ns: out_t %b out_f %b", $time, out_t, out_f);
        end

    initial begin
        in_t = 6'b0; in_f = 6'b0; group_ack = 4'b1111; RESET_B = 1'b0; released = 1'b0;
        cfg_d = 11'b0; cfg_we = 4'b0; config_writes = 0; wrong_values = 0; invalid = 0;
        xz_inputs = 0; failed_wave = -1; failed_outputs = 6'b0; waves = 0;
        for (n = 0; n < 6; n = n + 1) sent[n] = 0;
        for (n = 0; n < 4; n = n + 1) received[n] = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("delay_seed=%d", delay_seed)) delay_seed = -1;
        if (!$value$plusargs("skew_ns=%f", skew)) skew = 0.0;
        if (!$value$plusargs("live_in=%b", live_in)) live_in = 6'b0;
        if (!$value$plusargs("live_out=%b", live_out)) live_out = 6'b0;
        for (n = 0; n < 4; n = n + 1) words[n] = 11'bx;
        for (n = 0; n < MAX_WAVES; n = n + 1) vectors[n] = 12'bx;
        if ($value$plusargs("config=%s", file)) $readmemb(file, words);
        if ($value$plusargs("vectors=%s", file)) $readmemb(file, vectors);
        while (waves < MAX_WAVES && vectors[waves] !== 12'bx) waves = waves + 1;
        #(RESET_NS);

        // configuration under reset, one tile at a time
        for (n = 0; n < 4; n = n + 1)
            if (words[n] !== 11'bx) begin
                cfg_d = words[n];
                #(1 + skew) cfg_we[n] = 1'b1;
                #(WE_NS + skew) cfg_we[n] = 1'b0;
                #(2 + skew) config_writes = config_writes + 1;
            end
        RESET_B = 1'b1;
        released = 1'b1;
    end

    // senders, one per live input pair
    genvar i;
    generate
        for (i = 0; i < 6; i = i + 1) begin : sender
            integer k;
            initial begin
                wait (released);
                #(skew);
                if (live_in[i])
                    for (k = 0; k < waves; k = k + 1) begin
                        wait (in_ack[i] === 1'b1);
                        #(($unsigned($random(seed)) % 4) + (i >= 4 ? LATE_NS : 0));
                        {in_t[i], in_f[i]} = vectors[k][i] ? 2'b10 : 2'b01;
                        sent[i] = sent[i] + 1;
                        wait (in_ack[i] === 1'b0);
                        #($unsigned($random(seed)) % 4) {in_t[i], in_f[i]} = 2'b00;
                    end
            end
        end
    endgenerate

    // receivers, one per acknowledge group of live output pairs
    genvar g;
    generate
        for (g = 0; g < 4; g = g + 1) begin : receiver
            wire [5:0] mine = live_out & ((g < 2) ? (6'b1 << g) : (6'b010100 << (g - 2)));
            reg  [5:0] want;
            integer    k;
            initial begin
                wait (released);
                if (mine != 0)
                    forever begin
                        wait (((out_t ^ out_f) & mine) === mine);
                        k = received[g];
                        want = (k < waves) ? vectors[k][11:6] : 6'bx;
                        if (k >= waves || (out_t & mine) !== (want & mine)) begin
                            wrong_values = wrong_values + 1;
                            failed(k, (out_t ^ want) & mine);
                            $display("WRONG at %0t ns: wave %0d group %0d out_t %b, expected %b",
                                     $time, k, g, out_t & mine, want & mine);
                        end
                        received[g] = k + 1;
                        #($unsigned($random(seed)) % 4) group_ack[g] = 1'b0;
                        wait (((out_t | out_f) & mine) === 6'b0);
                        #($unsigned($random(seed)) % 4) group_ack[g] = 1'b1;
                    end
            end
        end
    endgenerate

    // figures
    integer lost, extra, least_sent, fewest, most;
    initial begin : finish
        wait (released);
        fork
            wait (waves > 0
                  && (!live_in[0] || sent[0] >= waves) && (!live_in[1] || sent[1] >= waves)
                  && (!live_in[2] || sent[2] >= waves) && (!live_in[3] || sent[3] >= waves)
                  && (!live_in[4] || sent[4] >= waves) && (!live_in[5] || sent[5] >= waves)
                  && (receiver[0].mine == 0 || received[0] >= waves)
                  && (receiver[1].mine == 0 || received[1] >= waves)
                  && (receiver[2].mine == 0 || received[2] >= waves)
                  && (receiver[3].mine == 0 || received[3] >= waves));
            #(TIMEOUT_NS);
        join_any
        #(SETTLE_NS);
        least_sent = waves; fewest = waves; most = 0;
        for (n = 0; n < 6; n = n + 1)
            if (live_in[n] && sent[n] < least_sent) least_sent = sent[n];
        if (receiver[0].mine != 0 && received[0] < fewest) fewest = received[0];
        if (receiver[1].mine != 0 && received[1] < fewest) fewest = received[1];
        if (receiver[2].mine != 0 && received[2] < fewest) fewest = received[2];
        if (receiver[3].mine != 0 && received[3] < fewest) fewest = received[3];
        if (receiver[0].mine != 0 && received[0] > most) most = received[0];
        if (receiver[1].mine != 0 && received[1] > most) most = received[1];
        if (receiver[2].mine != 0 && received[2] > most) most = received[2];
        if (receiver[3].mine != 0 && received[3] > most) most = received[3];
        lost = waves - fewest;
        extra = (most > waves) ? most - waves : 0;
        if (lost > 0) failed(fewest, live_out);
        if (xz_inputs > 0) failed(fewest, live_out);
        $display("delay_seed = %0d", delay_seed);
        $display("waves = %0d", waves);
        $display("live_inputs = %0d", live_in);
        $display("live_outputs = %0d", live_out);
        $display("config_writes = %0d", config_writes);
        $display("waves_sent = %0d", least_sent);
        $display("waves_received = %0d", fewest);
        $display("waves_lost = %0d", lost);
        $display("waves_extra = %0d", extra);
        $display("wrong_values = %0d", wrong_values);
        $display("invalid_pairs = %0d", invalid);
        $display("xz_inputs = %0d", xz_inputs);
        $display("failed_wave = %0d", failed_wave);
        $display("failed_outputs = %0d", failed_outputs);
        if (waves > 0 && live_in != 0 && live_out != 0 && config_writes == 4 && lost == 0
            && extra == 0 && wrong_values == 0 && invalid == 0 && xz_inputs == 0)
            $display("RESULT PASS");
        else
            $display("RESULT FAIL");
        $finish;
    end
endmodule
