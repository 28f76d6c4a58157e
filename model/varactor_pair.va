`include "disciplines.vams"

// Two MOS varactors in antiseries, gate side to the tank through Cc and biased through Rg,
// well side on the center tap, which is fed from tune through Rct and held by Cct.
module varactor_pair_model(p, n, tune, gate, vss);
inout p, n, tune, gate, vss;
electrical p, n, tune, gate, vss;
electrical gp, gn, ct;

// network
parameter real cc = 1.5e-12 from (0:inf);
parameter real rg = 4.7e3 from (0:inf);
parameter real rct = 1.6e3 from (0:inf);
parameter real cct = 0.26e-12 from [0:inf);

// charge of one varactor against gate minus well voltage, a Chebyshev series in
// u = (v - vcenter) / vscale on the fitted span, continued at the end capacitances outside it
parameter real vcenter = -0.3;
parameter real vscale = 1.15 from (0:inf);
parameter real clow = 0.0;
parameter real chigh = 0.0;
parameter real q0 = 0.0;
parameter real q1 = 0.0;
parameter real q2 = 0.0;
parameter real q3 = 0.0;
parameter real q4 = 0.0;
parameter real q5 = 0.0;
parameter real q6 = 0.0;
parameter real q7 = 0.0;
parameter real q8 = 0.0;
parameter real q9 = 0.0;
parameter real q10 = 0.0;
parameter real q11 = 0.0;
parameter real q12 = 0.0;
parameter real q13 = 0.0;
parameter real q14 = 0.0;
parameter real q15 = 0.0;
parameter real q16 = 0.0;
parameter real q17 = 0.0;
parameter real q18 = 0.0;
parameter real q19 = 0.0;
parameter real q20 = 0.0;
parameter real q21 = 0.0;
parameter real q22 = 0.0;
parameter real q23 = 0.0;
parameter real q24 = 0.0;
parameter real q25 = 0.0;

// Clenshaw recurrence, from the highest term down
analog function real series;
  input u;
  real u, b0, b1, b2;
  begin
    b1 = q25;
    b2 = 0.0;
    b0 = q24 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q23 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q22 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q21 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q20 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q19 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q18 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q17 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q16 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q15 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q14 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q13 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q12 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q11 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q10 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q9 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q8 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q7 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q6 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q5 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q4 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q3 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q2 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    b0 = q1 + 2.0 * u * b1 - b2; b2 = b1; b1 = b0;
    series = q0 + u * b1 - b2;
  end
endfunction

analog function real charge;
  input v;
  real v, u;
  begin
    u = (v - vcenter) / vscale;
    if (u < -1.0)
      charge = series(-1.0) + clow * (v - (vcenter - vscale));
    else if (u > 1.0)
      charge = series(1.0) + chigh * (v - (vcenter + vscale));
    else
      charge = series(u);
  end
endfunction

analog begin
  // coupling capacitors and gate resistors
  I(p, gp) <+ cc * ddt(V(p, gp));
  I(n, gn) <+ cc * ddt(V(n, gn));
  I(gate, gp) <+ V(gate, gp) / rg;
  I(gate, gn) <+ V(gate, gn) / rg;

  // varactors
  I(gp, ct) <+ ddt(charge(V(gp, ct)));
  I(gn, ct) <+ ddt(charge(V(gn, ct)));

  // center tap
  I(tune, ct) <+ V(tune, ct) / rct;
  I(ct, vss) <+ cct * ddt(V(ct, vss));
end
endmodule
