// t3..t0 carry the signed code plus 8, so code 0 drives pins 1000
module sbgr_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [3:0] trim_in,
  output logic       t3,
  output logic       t2,
  output logic       t1,
  output logic       t0
);

  logic [3:0] code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= 4'sd0;
    else if (load)
      code <= trim_in;

  // one register drives all four pins, so they change on one edge
  assign {t3, t2, t1, t0} = {~code[3], code[2:0]};

endmodule
