// a small datapath for mapping onto each written library: an adder, a comparator and a mux tree, and a
// second top that registers its outputs, mapped only where the library holds a flip-flop

module datapath #(parameter WIDTH = 4) (
  input  [WIDTH-1:0] a,
  input  [WIDTH-1:0] b,
  input  [WIDTH-1:0] c,
  input  [WIDTH-1:0] d,
  input  [1:0]       select,
  output [WIDTH:0]   sum,
  output             less,
  output             equal,
  output [WIDTH-1:0] chosen
);
  assign sum = a + b;
  assign less = a < b;
  assign equal = a == b;

  // mux tree
  wire [WIDTH-1:0] low = select[0] ? b : a;
  wire [WIDTH-1:0] high = select[0] ? d : c;
  assign chosen = select[1] ? high : low;
endmodule

module datapath_registered #(parameter WIDTH = 4) (
  input                  clock,
  input                  reset_n,
  input  [WIDTH-1:0]     a,
  input  [WIDTH-1:0]     b,
  input  [WIDTH-1:0]     c,
  input  [WIDTH-1:0]     d,
  input  [1:0]           select,
  output reg [WIDTH:0]   sum,
  output reg             less,
  output reg             equal,
  output reg [WIDTH-1:0] chosen
);
  wire [WIDTH:0] next_sum;
  wire next_less, next_equal;
  wire [WIDTH-1:0] next_chosen;

  datapath #(.WIDTH(WIDTH)) logic_stage (
    .a(a), .b(b), .c(c), .d(d), .select(select),
    .sum(next_sum), .less(next_less), .equal(next_equal), .chosen(next_chosen)
  );

  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      sum <= 0;
      less <= 0;
      equal <= 0;
      chosen <= 0;
    end else begin
      sum <= next_sum;
      less <= next_less;
      equal <= next_equal;
      chosen <= next_chosen;
    end
endmodule
