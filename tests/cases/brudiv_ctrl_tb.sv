`timescale 1ns/1ps

module brudiv_ctrl_tb;

    localparam logic [6:0] RESET_STATE = {1'b0, 1'b0, 5'd16};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       csb = 1'b1;
    logic       sdi = 1'b0;
    logic       en;
    logic       inj_en;
    logic [4:0] trim;

    logic [6:0] expected = RESET_STATE;
    int         checks = 0;
    int         errors = 0;
    int         seed = 7;

    brudiv_ctrl dut (.*);

    always #5 clk = ~clk;

    task automatic check(input string what);
        checks++;
        if ({inj_en, en, trim} !== expected) begin
            errors++;
            $display("error: %s at %0t: inj_en=%b en=%b trim=%b, expected inj_en=%b en=%b trim=%b",
                     what, $realtime, inj_en, en, trim, expected[6], expected[5], expected[4:0]);
        end
    endtask

    // stimulus changes on the falling edge, half a period away from the sampling edge
    task automatic send_frame(input int length, input logic [31:0] bits, input string what);
        for (int i = 0; i < length; i++) begin
            @(negedge clk);
            check({what, ", inside the frame"});
            csb = 1'b0;
            sdi = bits[length - 1 - i];
        end

        @(negedge clk);
        check({what, ", before the load edge"});
        csb = 1'b1;
        sdi = 1'b0;

        @(posedge clk);
        #1;
        if (length == 7)
            expected = bits[6:0];
        check(what);
    endtask

    initial begin
        // reset
        #12;
        check("reset held");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check("reset released");

        // directed frames
        send_frame(7, 32'b1101011, "frame 1101011");
        send_frame(6, 32'b001010, "short frame");
        send_frame(8, 32'b00100100, "long frame");
        send_frame(23, 32'h5a5a5a, "frame 16 bits past a valid length");
        send_frame(0, 32'h0, "empty frame");
        send_frame(7, 32'b0110100, "frame 0110100");
        send_frame(7, 32'b0000000, "frame of zeros");
        send_frame(7, 32'b1111111, "frame of ones");

        // reset between clock edges
        @(negedge clk);
        #2;
        rst_n = 1'b0;
        expected = RESET_STATE;
        #1;
        check("asynchronous reset");
        @(negedge clk);
        rst_n = 1'b1;

        // reset inside a frame drops the bits before it
        send_frame(7, 32'b1010101, "frame 1010101");
        repeat (4) begin
            @(negedge clk);
            csb = 1'b0;
            sdi = 1'b1;
        end
        #2;
        rst_n = 1'b0;
        expected = RESET_STATE;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            sdi = 1'b0;
        end
        @(negedge clk);
        csb = 1'b1;
        @(posedge clk);
        #1;
        check("frame cut by reset");

        // random frames
        for (int n = 0; n < 400; n++) begin
            int          length;
            logic [31:0] bits;
            length = ($random(seed) & 32'h7fff_ffff) % 11;
            bits = $random(seed);
            send_frame(length, bits, $sformatf("random frame %0d of %0d bits", n, length));
        end

        $display("brudiv_ctrl_tb: %0d checks, %0d errors", checks, errors);
        $finish;
    end

endmodule
