`include "disciplines.vams"

// Capacitance and loss across the tank outside the varactor pairs and the active pair,
// for each coarse code: the bank, the fixed capacitor, the wiring and the buffer's input.
module capacitor_bank_model(p, n, b0, b1, vdd, vss);
inout p, n, b0, b1, vdd, vss;
electrical p, n, b0, b1, vdd, vss;

parameter real ccode0 = 1e-12 from (0:inf);
parameter real ccode1 = 1e-12 from (0:inf);
parameter real ccode2 = 1e-12 from (0:inf);
parameter real ccode3 = 1e-12 from (0:inf);
parameter real gcode0 = 0.0 from [0:inf);
parameter real gcode1 = 0.0 from [0:inf);
parameter real gcode2 = 0.0 from [0:inf);
parameter real gcode3 = 0.0 from [0:inf);

integer code;
real c, g;

analog begin
  // coarse pins are static logic levels
  code = (V(b0, vss) > 0.5 * V(vdd, vss)) + 2 * (V(b1, vss) > 0.5 * V(vdd, vss));
  case (code)
    0: begin c = ccode0; g = gcode0; end
    1: begin c = ccode1; g = gcode1; end
    2: begin c = ccode2; g = gcode2; end
    default: begin c = ccode3; g = gcode3; end
  endcase
  I(p, n) <+ c * ddt(V(p, n)) + g * V(p, n);
end
endmodule
