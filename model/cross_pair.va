`include "disciplines.vams"

// Cross-coupled pair as a tanh negative conductance: the tail current divides between
// the two drains as the differential voltage steers it.
module cross_pair_model(p, n, vss);
inout p, n, vss;
electrical p, n, vss;

parameter real itail = 3e-3 from (0:inf);
parameter real vsteer = 0.2 from (0:inf);

real share;

analog begin
  share = tanh(V(p, n) / vsteer);
  I(p, vss) <+ 0.5 * itail * (1.0 - share);
  I(n, vss) <+ 0.5 * itail * (1.0 + share);
end
endmodule
