`timescale 1ns/1ps

module brudiv_ctrl_check;

    localparam logic [6:0] RESET_STATE = {1'b0, 1'b0, 5'd16};
    localparam int RANDOM_FRAMES = 800;
    localparam int MIN_CHECKS = 6000;
    localparam int MAX_CYCLES = 20000;
    localparam int MAX_REPORTS = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       csb = 1'b1;
    logic       sdi = 1'b0;
    logic       en;
    logic       inj_en;
    logic [4:0] trim;

    logic [6:0] model;
    logic       received[$];
    bit         armed = 1'b0;
    bit         running = 1'b1;
    int         checks = 0;
    int         failures = 0;
    int         unknowns = 0;
    int         cycles = 0;
    int         seed = 11;
    int         long_lengths[5] = '{15, 16, 23, 24, 31};

    brudiv_ctrl dut (.*);

    initial
        while (running)
            #5 clk = ~clk;

    function automatic int pick(input int count);
        return ($random(seed) & 32'h7fff_ffff) % count;
    endfunction

    // reference model
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model = RESET_STATE;
            received.delete();
        end else if (!csb) begin
            received.push_back(sdi);
        end else begin
            if (received.size() == 7)
                for (int i = 0; i < 7; i++)
                    model[6 - i] = received[i];
            received.delete();
        end
    end

    task automatic compare(input string when);
        logic [6:0] outputs;
        outputs = {inj_en, en, trim};
        checks++;
        unknowns += $countbits(outputs, 1'bx, 1'bz);
        if (outputs !== model) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("mismatch: %s at %0.1f ns: inj_en=%b en=%b trim=%b, model inj_en=%b en=%b trim=%b",
                         when, $realtime, inj_en, en, trim, model[6], model[5], model[4:0]);
        end
    endtask

    // every clock edge, sampled 2 ns after it
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "brudiv_ctrl_check: still running after %0d cycles", MAX_CYCLES);
        if (armed) begin
            #2;
            compare("clock edge");
        end
    end

    // reset pulse starting 2 ns after a falling edge, held for a number of rising edges
    task automatic pulse_reset(input int edges);
        #2;
        rst_n = 1'b0;
        #1;
        compare("reset asserted");
        if (edges == 0)
            #1;
        else
            repeat (edges) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // bits change on the falling edge, and a frame of no bits is a csb pulse between two rising edges
    task automatic send(input int length, input logic [31:0] data, input int cut = -1);
        if (length == 0) begin
            @(negedge clk);
            csb = 1'b0;
            #2;
            csb = 1'b1;
        end
        for (int i = 0; i < length; i++) begin
            @(negedge clk);
            csb = 1'b0;
            sdi = data[length - 1 - i];
            if (i == cut)
                pulse_reset(pick(3));
        end
        @(negedge clk);
        csb = 1'b1;
        sdi = pick(2);
    endtask

    task automatic idle(input int length);
        repeat (length) begin
            @(negedge clk);
            sdi = pick(2);
        end
    endtask

    initial begin
        int length;
        int cut;

        // power-up reset before the first rising edge
        #2;
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        compare("power-up reset");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        idle(2);

        // every length with fixed and random data, back to back and spaced
        for (int n = 0; n <= 9; n++) begin
            send(n, 32'hffff_ffff);
            send(n, 32'h0);
            idle(1);
            send(n, 32'h5555_5555);
            send(n, 32'haaaa_aaaa);
            idle(3);
            send(n, $random(seed));
            send(7, $random(seed));
        end

        // long frames, including 16 bits past a valid length
        foreach (long_lengths[i]) begin
            send(7, $random(seed));
            send(long_lengths[i], $random(seed));
        end

        // reset while idle
        send(7, 32'b1101011);
        @(negedge clk);
        pulse_reset(1);
        idle(2);

        // random frames, some cut by a reset
        for (int n = 0; n < RANDOM_FRAMES; n++) begin
            case (pick(10))
                0, 1, 2, 3, 4: length = 7;
                5:             length = 10 + pick(15);
                default:       length = pick(10);
            endcase
            cut = (length > 0 && pick(16) == 0) ? pick(length) : -1;
            send(length, $random(seed), cut);
            idle(pick(4));
        end

        idle(2);
        running = 1'b0;
        #20;
        $display("brudiv_ctrl_check: %0d checks (minimum %0d), %0d failures, %0d unknown bits",
                 checks, MIN_CHECKS, failures, unknowns);
        if (checks < MIN_CHECKS)
            $fatal(1, "brudiv_ctrl_check: %0d checks, fewer than %0d", checks, MIN_CHECKS);
    end

endmodule

module brudiv_ctrl_reset;

    localparam logic [6:0] RESET_STATE = {1'b0, 1'b0, 5'd16};
    localparam int FRAMES = 200;
    localparam int MIN_CHECKS = 1200;
    localparam int MAX_CYCLES = 5000;
    localparam int MAX_REPORTS = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       csb = 1'bx;
    logic       sdi = 1'bx;
    logic       en;
    logic       inj_en;
    logic [4:0] trim;

    bit         armed = 1'b0;
    bit         running = 1'b1;
    int         checks = 0;
    int         failures = 0;
    int         unknowns = 0;
    int         reports = 0;
    int         cycles = 0;
    int         seed = 13;

    brudiv_ctrl dut (.*);

    initial
        while (running)
            #5 clk = ~clk;

    function automatic int pick(input int count);
        return ($random(seed) & 32'h7fff_ffff) % count;
    endfunction

    // unknown bits always, and the reset value while rst_n is low
    task automatic inspect(input string when);
        logic [6:0] outputs;
        int         unknown;
        outputs = {inj_en, en, trim};
        unknown = $countbits(outputs, 1'bx, 1'bz);
        checks++;
        unknowns += unknown;
        if (rst_n === 1'b0 && outputs !== RESET_STATE)
            failures++;
        if ((unknown > 0 || (rst_n === 1'b0 && outputs !== RESET_STATE)) && reports < MAX_REPORTS) begin
            reports++;
            $display("reset: %s at %0.1f ns: inj_en=%b en=%b trim=%b", when, $realtime, inj_en, en, trim);
        end
    endtask

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "brudiv_ctrl_reset: still running after %0d cycles", MAX_CYCLES);
        if (armed) begin
            #2;
            inspect("clock edge");
        end
    end

    task automatic assert_reset(input int edges);
        #2;
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        inspect("reset asserted");
        repeat (edges) begin
            @(negedge clk);
            csb = pick(2);
            sdi = pick(2);
        end
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic frames(input int count);
        int length;
        repeat (count) begin
            length = pick(2) ? 7 : pick(10);
            repeat (length) begin
                @(negedge clk);
                csb = 1'b0;
                sdi = pick(2);
            end
            repeat (1 + pick(3)) begin
                @(negedge clk);
                csb = 1'b1;
                sdi = pick(2);
            end
        end
    endtask

    initial begin
        // unknown inputs and state from power-up
        repeat (4) @(negedge clk);
        csb = 1'b1;
        sdi = 1'b0;
        assert_reset(3);
        frames(FRAMES / 2);

        // again in the middle of a frame
        repeat (4) begin
            @(negedge clk);
            csb = 1'b0;
            sdi = pick(2);
        end
        assert_reset(2);
        frames(FRAMES / 2);

        repeat (2) @(negedge clk);
        running = 1'b0;
        #20;
        $display("brudiv_ctrl_reset: %0d checks (minimum %0d), %0d failures, %0d unknown bits",
                 checks, MIN_CHECKS, failures, unknowns);
        if (checks < MIN_CHECKS)
            $fatal(1, "brudiv_ctrl_reset: %0d checks, fewer than %0d", checks, MIN_CHECKS);
    end

endmodule
