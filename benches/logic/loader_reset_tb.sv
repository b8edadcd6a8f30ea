`timescale 1ns / 1ps

module loader_reset_tb;

  localparam int RESET_CLOCKS = 8;
  localparam int RUN_CLOCKS = 32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] code = 6'h2a;
  logic [5:0] nvm_data;
  logic       nvm_read;
  logic [5:0] trim;

  bit         sampling = 1'b0;
  int         samples = 0;
  int         unknowns = 0;
  int         cycles = 0;

  trim_loader loader (
      .clk     (clk),
      .rst_n   (rst_n),
      .nvm_data(nvm_data),
      .nvm_read(nvm_read),
      .trim    (trim)
  );

  nvm_model memory (
      .nvm_read(nvm_read),
      .code    (code),
      .nvm_data(nvm_data)
  );

  always #500 clk = ~clk;

  // guard
  always @(posedge clk) begin
    cycles++;
    if (cycles > RESET_CLOCKS + RUN_CLOCKS + 4) begin
      $display("timeout after %0d clocks", cycles - 1);
      $finish;
    end
  end

  // both outputs, 1 ns after every clock edge
  always @(clk) begin
    #1;
    if (sampling) begin
      samples++;
      if ($isunknown(nvm_read)) unknowns++;
      if ($isunknown(trim)) unknowns++;
    end
  end

  // rst_n is low from time 0, so the loader sees no falling edge and no state is set
  // until the first clock edge
  initial begin
    @(posedge clk);
    sampling = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (RUN_CLOCKS) @(posedge clk);
    #2;
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
