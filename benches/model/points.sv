`timescale 1ns / 1ps

module model_points;

  real        vdd = 0.0;
  real        vddl = 0.0;
  real        temp = 27.0;
  logic [5:0] trim = 6'h00;
  real        vref;
  real        startup_us;
  logic       rstb;

  nitstay_model model (.*);

  string  points_name, results_name;
  integer points, results, count, word;
  real    supply, celsius;

  initial begin
    if (!$value$plusargs("points=%s", points_name) || !$value$plusargs("results=%s", results_name)) begin
      $display("model_points: +points= and +results= are required");
      $fatal(1);
    end
    points = $fopen(points_name, "r");
    results = $fopen(results_name, "w");
    if (points == 0 || results == 0) begin
      $display("model_points: cannot open %s or %s", points_name, results_name);
      $fatal(1);
    end

    // power-up with the logic supply first
    vddl = 1.8;
    repeat (100) #100 vdd += 0.033;
    #100000;
    if (rstb !== 1'b1) begin
      $display("model_points: RSTB is not released 100 us after the power-up");
      $fatal(1);
    end
    $display("startup_us = %.4f", startup_us);

    // one result line for each "vdd temp word" line, each point held 1 us
    while (!$feof(points)) begin
      count = $fscanf(points, "%f %f %d\n", supply, celsius, word);
      if (count != 3 || $isunknown(word) || word < 0 || word > 63) begin
        $display("model_points: unreadable point, %0d fields", count);
        $fatal(1);
      end
      vdd = supply;
      temp = celsius;
      trim = word[5:0];
      #1000;
      if (rstb !== 1'b1) begin
        $display("model_points: RSTB fell at %.4f V, %.2f C, word %0d", vdd, temp, word);
        $fatal(1);
      end
      $fdisplay(results, "%.6f %.3f %0d %.9f", vdd, temp, word, vref);
    end
    $fclose(results);
    $finish;
  end

endmodule
