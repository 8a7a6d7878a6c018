// Behavioural bias DAC and isense comparator for the SAR testbench.
`timescale 1ns / 1ps

module trim_model #(
  parameter int BASE_NA = 700000,  // DAC current at code 0
  parameter int STEP_NA = 11000    // current of one LSB
) (
  input  logic [4:0] code,
  output logic       cmp
);

  int      iref_na   = 0;
  realtime settle_ns = 390.0;  // cmp is x this long after each code or Iref change
  realtime valid_ns  = 0.0;    // if above 0, cmp returns to x this long after it settled
  int      epoch     = 0;
  event    rearm;

  function automatic int idac_na(input int value);
    return BASE_NA + STEP_NA * value;
  endfunction

  initial cmp = 1'bx;

  // SETTLING
  // Every change restarts the settling; a settling that a later change overtook is dropped.
  always @(code or iref_na or rearm) begin
    epoch = epoch + 1;
    cmp = 1'bx;
    fork
      settle(epoch);
    join_none
  end

  task automatic settle(input int started);
    #(settle_ns);
    if (started != epoch || $isunknown(code)) return;
    cmp = (idac_na(code) < iref_na);
    if (valid_ns > 0.0) begin
      #(valid_ns);
      if (started == epoch) cmp = 1'bx;
    end
  endtask

endmodule
