"""Tests of the flow script's named cell comparison"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow  # noqa: E402

SYNTHESISED = """
(* top =  1  *)
module chop_clock(clk, p1);
  input clk;
  output p1;
  wire \\tap[1] ;
  (* keep = 1'b1 *)
  (* dont_touch = 1'b1 *)
  sky130_fd_sc_hd__dlygate4sd3_1 \\delay[0].dly  (
    .A(clk),
    .X(\\tap[1] )
  );
  sky130_fd_sc_hd__clkinv_8 p1_drv (
    .A(\\tap[1] ),
    .Y(p1)
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(clk),
    .Y(\\tap[1] )
  );
endmodule
"""

ROUTED = """module chop_clock (clk,
    p1);
 input clk;
 output p1;
 wire \\tap[1] ;
 sky130_fd_sc_hd__dlygate4sd3_1 \\delay[0].dly  (.A(clk),
    .X(\\tap[1] ));
 sky130_fd_sc_hd__clkinv_8 p1_drv (.A(\\tap[1] ),
    .Y(p1));
endmodule
"""


def write_run(tmp_path, routed):
    results = tmp_path / run_flow.RESULTS
    results.mkdir(parents=True)
    (results / "1_named_cells.txt").write_text("chop_clock/delay[0].dly\nchop_clock/p1_drv\n")
    (results / "1_2_yosys.v").write_text(SYNTHESISED)
    (results / "6_final.v").write_text(routed)
    return str(tmp_path)


def test_unchanged_cells_pass(tmp_path):
    assert run_flow.compare_named(write_run(tmp_path, ROUTED)) == 0


def test_changed_type_counts(tmp_path):
    routed = ROUTED.replace("clkinv_8 p1_drv", "clkinv_4 p1_drv")
    assert run_flow.compare_named(write_run(tmp_path, routed)) == 1


def test_buffer_behind_driver_counts(tmp_path):
    routed = ROUTED.replace(".Y(p1));", ".Y(net1));\n sky130_fd_sc_hd__buf_16 wire1 (.A(net1),\n    .X(p1));")
    assert run_flow.compare_named(write_run(tmp_path, routed)) == 1


def test_missing_cell_counts(tmp_path):
    routed = ROUTED.replace(" sky130_fd_sc_hd__dlygate4sd3_1 \\delay[0].dly  (.A(clk),\n    .X(\\tap[1] ));\n", "")
    assert "delay" not in routed
    assert run_flow.compare_named(write_run(tmp_path, routed)) == 1
