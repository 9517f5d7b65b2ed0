`timescale 1ns / 1ps

module enable_seq_tb;

    localparam PERIOD = 2.0;
    localparam APPLY = 0.02;
    localparam SAMPLE = 0.1;
    localparam WIDTH = 256;
    localparam HEADER = "rst_n,en,en_bias,en_casc,en_rf,en_win";
    localparam COLUMNS = 6;
    localparam TAB = 8'd9;
    localparam NEWLINE = 8'd10;
    localparam RETURN = 8'd13;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg en = 1'b0;
    wire en_bias;
    wire en_casc;
    wire en_rf;
    wire en_win;

    enable_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .en_bias(en_bias),
        .en_casc(en_casc),
        .en_rf(en_rf),
        .en_win(en_win)
    );

    reg [8*1024-1:0] path;
    reg [8*WIDTH-1:0] line;
    reg [7:0] char;
    reg [COLUMNS-1:0] values;
    reg [COLUMNS-3:0] expected;
    reg header_seen;
    reg has_text;
    reg is_comment;
    reg bad_value;
    integer file;
    integer length;
    integer number;
    integer index;
    integer fields;
    integer digits;
    integer rows;
    integer mismatches;

    function blank;
        input [7:0] value;
        blank = value == " " || value == TAB || value == NEWLINE || value == RETURN;
    endfunction

    // split a row into its values
    task parse_row;
        begin
            fields = 1;
            digits = 0;
            bad_value = 1'b0;
            values = {COLUMNS{1'b0}};
            for (index = length - 1; index >= 0; index = index - 1) begin
                char = line[8*index +: 8];
                if (char == ",") begin
                    if (digits != 1)
                        bad_value = 1'b1;
                    fields = fields + 1;
                    digits = 0;
                end else if (char == "0" || char == "1") begin
                    if (fields <= COLUMNS)
                        values[COLUMNS - fields] = (char == "1");
                    digits = digits + 1;
                end else if (!blank(char)) begin
                    bad_value = 1'b1;
                end
            end
            if (digits != 1)
                bad_value = 1'b1;
        end
    endtask

    // comment, blank or text line
    task classify;
        begin
            has_text = 1'b0;
            is_comment = 1'b0;
            for (index = length - 1; index >= 0 && !has_text; index = index - 1) begin
                char = line[8*index +: 8];
                if (!blank(char)) begin
                    has_text = 1'b1;
                    is_comment = (char == "#");
                end
            end
        end
    endtask

    task strip_end;
        begin
            while (length > 0 && blank(line[7:0])) begin
                line = line >> 8;
                length = length - 1;
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "FAIL no vectors file, give +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "FAIL cannot open %0s", path);

        number = 0;
        rows = 0;
        mismatches = 0;
        header_seen = 1'b0;

        while (!$feof(file)) begin
            line = 0;
            length = $fgets(line, file);
            if (length > 0) begin
                number = number + 1;
                if (length == WIDTH && line[7:0] != NEWLINE)
                    $fatal(1, "FAIL line %0d: longer than %0d characters", number, WIDTH - 1);
                classify;
                if (has_text && !is_comment) begin
                    strip_end;
                    if (!header_seen) begin
                        if (line != HEADER)
                            $fatal(1, "FAIL line %0d: header '%0s' expected, read '%0s'", number, HEADER, line);
                        header_seen = 1'b1;
                    end else begin
                        parse_row;
                        if (fields != COLUMNS)
                            $fatal(1, "FAIL line %0d: %0d columns, %0d expected in '%0s'", number, fields, COLUMNS,
                                   line);
                        if (bad_value)
                            $fatal(1, "FAIL line %0d: a value other than 0 or 1 in '%0s'", number, line);

                        // one period, inputs just after the edge, outputs read just before the next
                        clk = 1'b1;
                        #(APPLY);
                        rst_n = values[COLUMNS-1];
                        en = values[COLUMNS-2];
                        expected = values[COLUMNS-3:0];
                        #(PERIOD / 2 - APPLY);
                        clk = 1'b0;
                        #(PERIOD / 2 - SAMPLE);
                        rows = rows + 1;
                        if ({en_bias, en_casc, en_rf, en_win} !== expected) begin
                            $display("FAIL line %0d: en_bias en_casc en_rf en_win read %b %b %b %b,", number,
                                     en_bias, en_casc, en_rf, en_win, " expected %b %b %b %b", expected[3],
                                     expected[2], expected[1], expected[0]);
                            mismatches = mismatches + 1;
                        end
                        #(SAMPLE);
                    end
                end
            end
        end
        $fclose(file);

        if (!header_seen)
            $fatal(1, "FAIL %0s holds no header line", path);
        if (rows == 0)
            $fatal(1, "FAIL %0s holds no vectors", path);
        if (mismatches != 0)
            $fatal(1, "FAIL %0d of %0d rows differ", mismatches, rows);
        $display("PASS %0d", rows);
        $finish;
    end

endmodule
