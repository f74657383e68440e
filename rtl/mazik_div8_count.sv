// Sixteen-state Johnson counter on the 300 MHz div8 tap, read by the reference domain.
// This domain holds only a shift register, one inverter and one majority gate, because
// it must close timing at the divider's fastest rate at the slow and fast corners with
// a 5% derate. One bit changes at each step, so a sample from another clock is always a
// valid state, and each bit is div8 divided by 16.
module mazik_div8_count (
    input  logic       div8,
    input  logic       reset_n,
    output logic [7:0] johnson
);

    // Bit 5 takes the majority of bits 4, 0 and 5. On the sixteen legal states this
    // equals bit 4, so the count is unchanged, but any other state, left by an upset,
    // reaches the legal sequence within 13 edges instead of circling without end.
    always_ff @(posedge div8 or negedge reset_n) begin
        if (!reset_n)
            johnson <= '0;
        else
            johnson <= {johnson[6:5],
                        (johnson[4] & johnson[0]) | (johnson[4] & johnson[5]) | (johnson[0] & johnson[5]),
                        johnson[3:0], ~johnson[7]};
    end

endmodule
