// Four-lane 2:1 serialiser: kit flops hold each lane's two bits, and our mux and taper inverters
// send them out at the clock rate. Every row cell of Swidri is used at least once.
module swd_serialiser (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] d0,
    input  wire [3:0] d1,
    output wire [3:0] q
);

    // Word phase, and the half-rate load of the two bits of every lane
    reg       phase;
    reg [3:0] bit0;
    reg [3:0] bit1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 1'b0;
            bit0  <= 4'b0;
            bit1  <= 4'b0;
        end else begin
            phase <= ~phase;
            if (phase) begin
                bit0 <= d0;
                bit1 <= d1;
            end
        end
    end

    // A0, A1 and S reach the mux through swd_inv_1, as in the study's benches. S is inverted
    // on the way, so a lane sends bit1 while phase is low and bit0 while it is high.
    wire [3:0] a0_n, a1_n, s_n, y;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : lane
            swd_inv_1 in0 (.A(bit0[i]), .Y(a0_n[i]));
            swd_inv_1 in1 (.A(bit1[i]), .Y(a1_n[i]));
            swd_inv_1 ins (.A(phase),   .Y(s_n[i]));
        end
    endgenerate

    // Lanes 0 and 2 use the transmission-gate mux, lanes 1 and 3 the AOI22 mux
    swd_mux2tg_1  mux0 (.A0(a0_n[0]), .A1(a1_n[0]), .S(s_n[0]), .Y(y[0]));
    swd_mux2aoi_1 mux1 (.A0(a0_n[1]), .A1(a1_n[1]), .S(s_n[1]), .Y(y[1]));
    swd_mux2tg_1  mux2 (.A0(a0_n[2]), .A1(a1_n[2]), .S(s_n[2]), .Y(y[2]));
    swd_mux2aoi_1 mux3 (.A0(a0_n[3]), .A1(a1_n[3]), .S(s_n[3]), .Y(y[3]));

    // Tapers: two stages each, so every lane sends its bits true
    wire [3:0] t;

    swd_inv_2 tap0a (.A(y[0]), .Y(t[0]));
    swd_inv_8 tap0b (.A(t[0]), .Y(q[0]));
    swd_inv_2 tap1a (.A(y[1]), .Y(t[1]));
    swd_inv_8 tap1b (.A(t[1]), .Y(q[1]));
    swd_inv_1 tap2a (.A(y[2]), .Y(t[2]));
    swd_inv_4 tap2b (.A(t[2]), .Y(q[2]));
    swd_inv_1 tap3a (.A(y[3]), .Y(t[3]));
    swd_inv_4 tap3b (.A(t[3]), .Y(q[3]));

endmodule
