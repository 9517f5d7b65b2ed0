`timescale 1ns / 1ps

module enable_seq (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    output wire en_bias,
    output wire en_casc,
    output wire en_rf
);

    reg bias;
    reg casc;
    reg rf;

    // up/down thermometer, so a short en unwinds from wherever it got
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias <= 1'b0;
            casc <= 1'b0;
            rf   <= 1'b0;
        end else begin
            bias <= en | casc;
            casc <= (en & bias) | rf;
            rf   <= en & casc;
        end
    end

    assign en_bias = bias;
    assign en_casc = casc;
    assign en_rf   = rf;

endmodule
