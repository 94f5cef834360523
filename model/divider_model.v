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
    reg [4:0] next_modulus;
    reg       div_clk;

    assign out[0] = div_clk;

    // As in the transistor chain, program bits set just after output edge n are read a few
    // oscillator cycles later (cycle 12, 3.2 ns in) and set the period from edge n + 1 to n + 2.
    always @(posedge vco) begin
        if (hold) begin
            count        <= 5'd0;
            div_clk      <= 1'b0;
            modulus      <= 5'd16 + {1'b0, p};
            next_modulus <= 5'd16 + {1'b0, p};
        end else begin
            if (count == 5'd12)
                next_modulus <= 5'd16 + {1'b0, p};
            if (count == modulus - 5'd1) begin
                count   <= 5'd0;
                modulus <= next_modulus;
                div_clk <= 1'b1;
            end else begin
                count <= count + 5'd1;
                if (count == (modulus >> 1))
                    div_clk <= 1'b0;
            end
        end
    end
endmodule
