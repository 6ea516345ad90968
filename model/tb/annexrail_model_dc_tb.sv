// DC output of the model against load in ACTIVE, one line a load

`timescale 1ns / 1ps

module annexrail_model_dc_tb;

  real vin;
  real vref = 0.6;
  real iload = 0.0;
  real vout;

  annexrail_model model (
      .vin    (vin),
      .vref   (vref),
      .iload  (iload),
      .ea_en  (1'b1),
      .pass_en(1'b1),
      .preset (1'b0),
      .thin_en(1'b0),
      .vout   (vout)
  );

  // Sweep
  // Each load gets 5 us, many times the loop's time constant at any corner.
  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "annexrail_model_dc_tb: no +vin");
    for (int step = 1; step <= 20; step++) begin
      iload = step * 0.1e-3;
      #5000;
      $display("load %.4e vout %.9f", iload, vout);
    end
    $finish;
  end

endmodule
