// DABIF trim thermometer decoder

module dabif_trim_decoder (
  input  logic [3:0]  trim,
  output logic [14:0] therm
);

  // Turn on one more unit for each code step
  always_comb
    for (int unit = 0; unit < 15; unit++)
      therm[unit] = (trim > unit);

endmodule
