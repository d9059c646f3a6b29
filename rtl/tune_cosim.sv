`timescale 1ns/1ps

module tune_cosim (
  input  logic [4:0]  inputs,
  output logic [13:0] outputs
);

  logic [8:0] code;
  logic locked;
  logic reset_m;
  logic integrate;
  logic strobe;
  logic probe;

  // ngspice fills each vector MSB first, so code0 is the first output line
  tune core (
    .clk(inputs[4]),
    .rst_n(inputs[3]),
    .run(inputs[2]),
    .decision(inputs[1]),
    .clock_ok(inputs[0]),
    .code(code),
    .locked(locked),
    .reset_m(reset_m),
    .integrate(integrate),
    .strobe(strobe),
    .probe(probe)
  );

  assign outputs = {code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7], code[8],
                    locked, reset_m, integrate, strobe, probe};

endmodule
