// Cupril packet decimator

module decimator (
    input  logic               clk,
    input  logic               pd,
    input  logic               dp,
    input  logic               dn,
    input  logic [2:0]         m_sel,
    output logic signed [13:0] count,
    output logic               valid
);

    // Clock k is the k-th rising edge with pd low, and the sample taken at
    // edge k belongs to clock k. It holds the packet that the macro launched
    // after edge k - 1. Samples of clocks 1 to 96 are dropped, window n
    // counts the samples of clocks 97 + (n - 1) M to 96 + n M, and count and
    // valid change at the last of these edges. m_sel is meant to change only
    // while pd is high. A smaller M taken mid-window ends the window at the
    // next edge.

    localparam int BLANK = 96;

    logic [6:0]         blank;
    logic [11:0]        phase;
    logic [11:0]        last;
    logic signed [13:0] sum;
    logic signed [13:0] next;
    logic               counting;

    // Decode window length
    always_comb begin
        case (m_sel)
            3'd0:    last = 12'd255;
            3'd1:    last = 12'd511;
            3'd2:    last = 12'd1023;
            3'd3:    last = 12'd2047;
            default: last = 12'd4095;
        endcase
    end

    assign counting = (blank == 7'(BLANK));
    assign next = sum + 14'(dp) - 14'(dn);

    // Count blanking clocks
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            blank <= '0;
        else if (!counting)
            blank <= blank + 7'd1;
    end

    // Accumulate and close windows
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            phase <= '0;
            sum   <= '0;
            count <= '0;
            valid <= 1'b0;
        end else if (counting && phase >= last) begin
            phase <= '0;
            sum   <= '0;
            count <= next;
            valid <= 1'b1;
        end else if (counting) begin
            phase <= phase + 12'd1;
            sum   <= next;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
        end
    end

endmodule
