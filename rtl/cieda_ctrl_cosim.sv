// cieda_ctrl_cosim: cieda_ctrl on two vectors, for ngspice's d_cosim

// d_cosim's tick is 1 ps; the logic has no delays, d_cosim's delay stands for clock to output
`timescale 1ps / 1ps

module cieda_ctrl_cosim (
  // Node k of d_cosim's list is bit k of its ascending vector; cieda.ctrlbits holds the same order
  // (INPUTS, OUTPUTS) for the deck builders, so keep the two in step.
  //
  // Input vector ins[0:21]
  //    0 clk_l          1 rst_n          2 ref_ok         3 early
  //    4 win_ok         5 vhi            6 vlo            7 vih
  //    8 vil            9 cfg_mode[1]   10 cfg_mode[0]   11 cfg_band[2]
  //   12 cfg_band[1]   13 cfg_band[0]   14 cfg_icp[1]    15 cfg_icp[0]
  //   16 cfg_lockcnt[5] 17 cfg_lockcnt[4] 18 cfg_lockcnt[3] 19 cfg_lockcnt[2]
  //   20 cfg_lockcnt[1] 21 cfg_lockcnt[0]
  // Output vector outs[0:14]
  //    0 vctl_rst       1 coarse_en      2 fine_en        3 arm
  //    4 band[2]        5 band[1]        6 band[0]        7 icp[1]
  //    8 icp[0]         9 locked        10 lol           11 cal_fail
  //   12 state[2]      13 state[1]      14 state[0]
  //
  input  logic [0:21] ins,   // d_cosim input list
  output logic [0:14] outs   // d_cosim output list
);

  cieda_ctrl u_ctrl (
    .clk_l       (ins[0]),
    .rst_n       (ins[1]),
    .ref_ok      (ins[2]),
    .early       (ins[3]),
    .win_ok      (ins[4]),
    .vhi         (ins[5]),
    .vlo         (ins[6]),
    .vih         (ins[7]),
    .vil         (ins[8]),
    .cfg_mode    (ins[9:10]),
    .cfg_band    (ins[11:13]),
    .cfg_icp     (ins[14:15]),
    .cfg_lockcnt (ins[16:21]),
    .vctl_rst    (outs[0]),
    .coarse_en   (outs[1]),
    .fine_en     (outs[2]),
    .arm         (outs[3]),
    .band        (outs[4:6]),
    .icp         (outs[7:8]),
    .locked      (outs[9]),
    .lol         (outs[10]),
    .cal_fail    (outs[11]),
    .state       (outs[12:14])
  );

endmodule
