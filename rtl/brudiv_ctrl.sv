`timescale 1ns/1ps

module brudiv_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       csb,
    input  logic       sdi,
    output logic       en,
    output logic       inj_en,
    output logic [4:0] trim
);

    localparam int FRAME_BITS = 7;

    logic [FRAME_BITS-1:0] shift;
    logic [3:0]            count;

    // the count stops at FRAME_BITS + 1 to keep a long frame from wrapping back to a valid length
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift  <= '0;
            count  <= '0;
            inj_en <= 1'b0;
            en     <= 1'b0;
            trim   <= 5'd16;
        end else if (!csb) begin
            shift <= {shift[FRAME_BITS-2:0], sdi};
            if (count <= 4'(FRAME_BITS))
                count <= count + 4'd1;
        end else begin
            if (count == 4'(FRAME_BITS))
                {inj_en, en, trim} <= shift;
            count <= '0;
        end
    end

endmodule
