// raplock_ctrl_cosim: raplock_ctrl with one input vector and one output vector, for ngspice's
// d_cosim (Verilator's shim maps the XSPICE node lists onto the vectors most significant bit
// first, and reorders separate ports, so the order is fixed here).
//   d_cosim inputs  [ref en cnt oeq]                           = din[3:0]
//   d_cosim outputs [pd pre inj_en oe t5 t4 t3 t2 t1 t0 ready cal_ok] = dout[11:0]
module raplock_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [11:0] dout
);
    logic       pd, pre, inj_en, oe, ready, cal_ok;
    logic [5:0] trim;
    raplock_ctrl u_ctrl (
        .ref_clk(din[3]), .en(din[2]), .cnt(din[1]), .oeq(din[0]),
        .pd(pd), .pre(pre), .inj_en(inj_en), .oe(oe), .trim(trim),
        .ready(ready), .cal_ok(cal_ok)
    );
    assign dout = {pd, pre, inj_en, oe, trim, ready, cal_ok};
endmodule
