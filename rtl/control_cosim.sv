`timescale 1ns / 1ps

// d_cosim maps its input node list onto one vector and its output node list
// onto another, first node to index 0, so the ports are gathered here in the
// order of the control subcircuit.
module control_cosim (
    input  logic [0:3] inputs,
    output logic [0:2] outputs
);

  control logic_core (
      .CK   (inputs[0]),
      .RSTB (inputs[1]),
      .ABOVE(inputs[2]),
      .LOW  (inputs[3]),
      .BASE (outputs[0]),
      .BOOST(outputs[1]),
      .RDY  (outputs[2])
  );

endmodule
