// Behavioural 4-cell 2/3 divider chain: counts oscillator edges, modulus 16 + p
module divider_model (
    input  [5:0] in,    // {hold, p[3:0], vco}
    output [0:0] out    // div_clk
);
    wire       vco  = in[0];
    wire [3:0] p    = in[4:1];
    wire       hold = in[5];

    reg [4:0] count;
    reg [4:0] modulus;
    reg       div_clk;

    assign out[0] = div_clk;

    // The chain reads its program bits a few oscillator cycles into each period, after
    // the MASH has updated them on the previous output edge; cycle 12 is 3.2 ns in.
    always @(posedge vco) begin
        if (hold) begin
            count   <= 5'd0;
            div_clk <= 1'b0;
            modulus <= 5'd16 + {1'b0, p};
        end else begin
            if (count == 5'd12)
                modulus <= 5'd16 + {1'b0, p};
            if (count == modulus - 5'd1) begin
                count   <= 5'd0;
                div_clk <= 1'b1;
            end else begin
                count <= count + 5'd1;
                if (count == (modulus >> 1))
                    div_clk <= 1'b0;
            end
        end
    end
endmodule
