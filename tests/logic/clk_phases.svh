// Waits into the high or low phase of clk, 2 ns past its edge.
  task automatic high_phase;
    @(posedge clk);
    #2;
  endtask

  task automatic low_phase;
    @(negedge clk);
    #2;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) low_phase();
  endtask
