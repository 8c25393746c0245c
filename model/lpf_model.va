// lpf_model: loop filter C_F, its leakage and its precharge
`include "disciplines.vams"

module lpf_model(vctl, rst, vdd, vss);
  inout vctl, rst, vdd, vss;
  electrical vctl, rst, vdd, vss;
  // fitted at the corner
  parameter real cf = 0.7e-12 from (0:inf);   // capacitance on vctl (F)
  parameter real gleak = 1e-12 from [0:inf);  // leakage conductance to vss (S)
  parameter real gpre = 1e-4 from [0:inf);    // precharge switch's conductance (S)
  parameter real vs = 0.02 from (0:inf);  // rst threshold width (V)
  real on;
  analog begin
    // on(rst): 0 to 1 about vdd / 2
    on = 0.5 * (1 + tanh((V(rst, vss) - V(vdd, vss) / 2) / vs));
    // I(vctl -> vss) = cf dV/dt + gleak V
    I(vctl, vss) <+ cf * ddt(V(vctl, vss)) + gleak * V(vctl, vss);
    // I(vdd -> vctl) = gpre on(rst) (vdd - vctl)
    I(vctl, vdd) <+ gpre * on * V(vctl, vdd);
  end
endmodule
