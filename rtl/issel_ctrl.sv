module issel_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       S1,
    input  logic       S2,
    output logic [2:0] EN
);

    logic [1:0] meta;
    logic [1:0] code;
    logic [1:0] code_prev;

    // gain pin synchronisers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            meta <= 2'b00;
            code <= 2'b00;
        end else begin
            meta <= {S2, S1};
            code <= meta;
        end
    end

    // enable update
    // EN follows a code only once it has been seen on two successive edges,
    // so a skew between S1 and S2 cannot load an intermediate code.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            code_prev <= 2'b00;
            EN        <= 3'b000;
        end else begin
            code_prev <= code;
            if (code == code_prev)
                EN <= {code[1] & code[0], code[1], code[1] | code[0]};
        end
    end

endmodule
