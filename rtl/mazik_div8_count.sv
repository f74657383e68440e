// Sixteen-state Johnson counter on the 300 MHz div8 tap, read by the reference domain.
// This domain holds only a shift register and one inverter, because it must close
// timing at 300 MHz at the slow and fast corners with a 5% derate. One bit changes
// at each step, so a sample from another clock is always a valid state, and each bit
// is div8 divided by 16.
module mazik_div8_count (
    input  logic       div8,
    input  logic       reset_n,
    output logic [7:0] johnson
);

    always_ff @(posedge div8 or negedge reset_n) begin
        if (!reset_n)
            johnson <= '0;
        else
            johnson <= {johnson[6:0], ~johnson[7]};
    end

endmodule
