module roundtrip (
    input  wire       clk,
    input  wire       clear,
    input  wire       load,
    input  wire [3:0] data,
    input  wire [3:0] step,
    output reg  [3:0] total,
    output reg        carry,
    output reg  [3:0] count,
    output wire       match,
    output wire [3:0] mixed
);

    wire [4:0] sum = total + step;
    wire [3:0] next = load ? data : sum[3:0];

    always @(posedge clk) begin
        if (clear) begin
            total <= 4'd0;
            carry <= 1'b0;
            count <= 4'd0;
        end else begin
            total <= next;
            carry <= sum[4] & ~load;
            count <= count + 4'd1;
        end
    end

    // input-to-output paths beside the registered ones
    assign match = (data == total);
    assign mixed = data ^ step;

endmodule
