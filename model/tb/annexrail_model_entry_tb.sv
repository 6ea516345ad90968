// Standby entry of the model from ACTIVE, the rail printed from PASS_EN's fall

`timescale 1ns / 1ps

module annexrail_model_entry_tb;

  localparam real PERIOD = 100.0;
  localparam real SETTLE = 10000.0;
  localparam real RECORD = 10000.0;
  localparam real SAMPLE = 5.0;

  real  vin;
  real  vref = 0.6;
  real  iload;
  real  vout;
  logic ea_en = 1'b1;
  logic pass_en = 1'b1;

  annexrail_model model (
      .vin    (vin),
      .vref   (vref),
      .iload  (iload),
      .ea_en  (ea_en),
      .pass_en(pass_en),
      .preset (1'b0),
      .thin_en(1'b0),
      .vout   (vout)
  );

  // Entry
  // The model steps on whole nanoseconds, so the controls change half a step
  // later and every sample sees a finished step.
  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "annexrail_model_entry_tb: no +vin");
    if (!$value$plusargs("iload=%f", iload)) $fatal(1, "annexrail_model_entry_tb: no +iload");
    #(SETTLE + 0.5);
    pass_en = 1'b0;
    #(PERIOD);
    ea_en = 1'b0;
  end

  initial begin
    #(SETTLE + 0.75);
    for (real since = 0.0; since <= RECORD; since += SAMPLE) begin
      $display("rail %.6e %.9f", since * 1e-9, vout);
      #(SAMPLE);
    end
    $finish;
  end

endmodule
