// ==============================================================================
// tune_reg.sv  Tuning code register of pilot_bpf
// ==============================================================================

module tune_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] d,
    output logic [3:0] code
);

    localparam logic [3:0] RESET_CODE = 4'd6;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= RESET_CODE;
        else if (load)
            code <= d;
    end

endmodule
