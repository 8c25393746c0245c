// lpf_model: the loop filter, C_F on vctl with its leakage and its precharge to vdd
// Parameters fitted from the transistor filter and pump at the corner (the model bench):
//   cf     capacitance on vctl (F);  gleak  leakage conductance to vss (S)
//   gpre   the precharge switch's conductance while rst is high (S)
// Equations: I(vctl -> vss) = cf dV/dt + gleak V;  I(vdd -> vctl) = gpre on(rst) (vdd - vctl)
`include "disciplines.vams"

module lpf_model(vctl, rst, vdd, vss);
  inout vctl, rst, vdd, vss;
  electrical vctl, rst, vdd, vss;
  parameter real cf = 0.7e-12 from (0:inf);
  parameter real gleak = 1e-12 from [0:inf);
  parameter real gpre = 1e-4 from [0:inf);
  parameter real vs = 0.02 from (0:inf);  // rst threshold width (V)
  real on;
  analog begin
    on = 0.5 * (1 + tanh((V(rst, vss) - V(vdd, vss) / 2) / vs));
    I(vctl, vss) <+ cf * ddt(V(vctl, vss)) + gleak * V(vctl, vss);
    I(vctl, vdd) <+ gpre * on * V(vctl, vdd);
  end
endmodule
