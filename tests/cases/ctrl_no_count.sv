module raplock_ctrl #(
    parameter int START_WAIT = 8,
    parameter int SETTLE     = 2,
    parameter int INJ_WAIT   = 16,
    parameter int TARGET     = 224,
    parameter int CAL_TOL    = 3,
    parameter int NB_TOL     = 8
) ();
    localparam int SYNC = 2;
endmodule
