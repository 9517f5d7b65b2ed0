`timescale 1ns / 1ps

module enable_seq #(
    parameter WINDOW = 3
) (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    output wire en_bias,
    output wire en_casc,
    output wire en_rf,
    output wire en_win
);

    reg bias;
    reg casc;
    reg rf;
    reg [WINDOW:1] window;
    integer stage;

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

    // wake window on the en_rf pin
    // every stage is cleared while en_rf is low, so en_rf low for a single period still opens a whole new window
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= {WINDOW{1'b0}};
        end else begin
            window[1] <= en_rf;
            for (stage = 2; stage <= WINDOW; stage = stage + 1)
                window[stage] <= window[stage - 1] & en_rf;
        end
    end

    assign en_win = en_rf & ~window[WINDOW];

endmodule
