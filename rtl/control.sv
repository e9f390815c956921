module control (
    input  logic CK,
    input  logic RSTB,
    input  logic ABOVE,
    input  logic LOW,
    output logic BASE,
    output logic BOOST,
    output logic RDY
);

  // enable synchroniser
  logic run_meta, run;

  always_ff @(posedge CK or negedge RSTB)
    if (!RSTB) begin
      run_meta <= 1'b0;
      run      <= 1'b0;
    end else begin
      run_meta <= 1'b1;
      run      <= run_meta;
    end

  // run conditions
  // ABOVE and LOW come straight from the comparators and are sampled without a
  // synchroniser, because two flops would add a period to the gating latency.
  // A late or metastable sample moves a stop by half a period at most.
  logic boost_off;
  logic base_enable, boost_enable;

  assign base_enable  = run & ~ABOVE;
  assign boost_enable = run & ~boost_off & ~ABOVE;

  // base clock gate
  logic base_rise, base_fall;

  always_ff @(posedge CK or negedge RSTB)
    if (!RSTB)            base_rise <= 1'b0;
    else if (base_enable) base_rise <= ~base_rise;

  always_ff @(negedge CK or negedge RSTB)
    if (!RSTB)            base_fall <= 1'b0;
    else if (base_enable) base_fall <= ~base_fall;

  // the two flops never change at the same clock edge, so BASE moves once an edge
  assign BASE = base_rise ^ base_fall;

  // boost clock gate
  logic boost_rise, boost_fall;

  always_ff @(posedge CK or negedge RSTB)
    if (!RSTB)             boost_rise <= 1'b0;
    else if (boost_enable) boost_rise <= ~boost_rise;

  always_ff @(negedge CK or negedge RSTB)
    if (!RSTB)             boost_fall <= 1'b0;
    else if (boost_enable) boost_fall <= ~boost_fall;

  assign BOOST = boost_rise ^ boost_fall;

  // base run length
  // pumped holds whether BASE ran at the previous rising edge, and periods
  // counts the run before that, saturating at 15. At a rising edge BASE has
  // therefore run at least one full period when pumped is set, and sixteen
  // periods when periods is 15 as well.
  logic       pumped;
  logic [3:0] periods;

  always_ff @(posedge CK or negedge RSTB)
    if (!RSTB) begin
      pumped  <= 1'b0;
      periods <= 4'd0;
    end else begin
      pumped <= base_enable;
      if (!pumped)              periods <= 4'd0;
      else if (periods != 4'd15) periods <= periods + 4'd1;
    end

  // boost latch
  // The latch is held as boost_off, which reset clears, because the kit has no
  // flop with an asynchronous set. Every slice therefore runs from the first
  // edge of a start-up, and the LOW rule only matters after the first ABOVE.
  logic low_after_restart, long_run;

  assign low_after_restart = LOW & pumped;
  assign long_run          = pumped & (periods == 4'd15);

  always_ff @(posedge CK or negedge RSTB)
    if (!RSTB)                              boost_off <= 1'b0;
    else if (run && ABOVE)                  boost_off <= 1'b1;
    else if (low_after_restart || long_run) boost_off <= 1'b0;

  // ready
  logic above_meta;

  always_ff @(posedge CK or negedge RSTB)
    if (!RSTB) begin
      above_meta <= 1'b0;
      RDY        <= 1'b0;
    end else begin
      above_meta <= ABOVE;
      if (run && above_meta) RDY <= 1'b1;
    end

endmodule
