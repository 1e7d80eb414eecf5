"""Tests of the flow script's timing log parser"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow  # noqa: E402

# Sections of an OpenSTA 3.1 log at the slow corner, with every phase line loaded with
# 1.16 pF in place of its own load
DISABLED = """all_on$_DFF_PN1_ SET_B Q timing_enable_preset_clear_arcs
enable_d$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs
enable_q$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs
ready$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs
select$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs
sync_first$_DFF_PN0_ CLK D constant
sync_first$_DFF_PN0_ CLK D constant
sync_first$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs
sync_first$_DFF_PN0__1/HI sync_first$_DFF_PN0_/D constant D=1 HI=1
vg_first$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs
vg_reset$_DFF_PN1_ SET_B Q timing_enable_preset_clear_arcs
"""

ELECTRICAL = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
p2b_out_drv/X                           1.51    2.34   -0.83 (VIOLATED)
p1b_in_drv/X                            1.51    2.34   -0.83 (VIOLATED)
p2b_in_drv/X                            1.51    2.34   -0.83 (VIOLATED)
p1b_out_drv/X                           1.51    2.34   -0.83 (VIOLATED)
p2_in_drv/Y                             1.49    1.53   -0.03 (VIOLATED)
p1_in_drv/Y                             1.49    1.53   -0.03 (VIOLATED)
p2_out_drv/Y                            1.49    1.52   -0.03 (VIOLATED)
p1_out_drv/Y                            1.49    1.52   -0.03 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
p1b_in_drv/X                            0.75    1.16   -0.42 (VIOLATED)

p2b_out_drv/X                           0.75    1.16   -0.41 (VIOLATED)

p2b_in_drv/X                            0.75    1.16   -0.41 (VIOLATED)

p1b_out_drv/X                           0.75    1.16   -0.41 (VIOLATED)

p1_in_drv/Y                             1.15    1.16   -0.01 (VIOLATED)

p2_in_drv/Y                             1.15    1.16   -0.01 (VIOLATED)

p2_out_drv/Y                            1.15    1.16   -0.01 (VIOLATED)

p1_out_drv/Y                            1.15    1.16   -0.01 (VIOLATED)

"""

UNCONSTRAINED = """Warning: There are 2 unconstrained endpoints.
  hold
  p1_in
"""

SLACKS = """setup_slack_ns = 7997.7428
hold_slack_ns = 0.7503
"""


def timing_log(constraint="", electrical=ELECTRICAL, disabled=DISABLED):
    return ("OpenSTA 3.1.0\ndisabled edges\n" + disabled + "constraint checks\n" + constraint
            + "worst paths\nStartpoint: rst_n\nelectrical checks\n" + electrical + SLACKS)


def only_met(text):
    return "\n".join(line.replace("VIOLATED", "MET") for line in text.splitlines()) + "\n"


def test_known_report_counts_each_violator():
    slacks, violations, electrical = run_flow.parse_timing(timing_log(), "slow")
    print(f"slacks {slacks}, violations {violations}")
    assert slacks == [7997.7428, 0.7503]
    assert electrical == 16
    assert violations == 16


def test_clean_report_passes():
    _, violations, electrical = run_flow.parse_timing(timing_log(electrical=""), "slow")
    assert (violations, electrical) == (0, 0)
    _, violations, _ = run_flow.parse_timing(timing_log(electrical=only_met(ELECTRICAL)), "slow")
    assert violations == 0


def test_check_setup_lines_count():
    _, violations, electrical = run_flow.parse_timing(
        timing_log(constraint=UNCONSTRAINED, electrical=""), "slow")
    assert (violations, electrical) == (3, 0)


def test_timer_loop_counts():
    disabled = DISABLED + "p1_gate A Y loop\n"
    _, violations, _ = run_flow.parse_timing(timing_log(electrical="", disabled=disabled), "slow")
    assert violations == 1


def test_garbled_electrical_line_fails():
    garbled = ELECTRICAL.replace("p1_in_drv/Y                             1.15    1.16   -0.01 (VIOLATED)",
                                 "p1_in_drv/Y   1.15 1.1#6")
    assert garbled != ELECTRICAL
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_timing(timing_log(electrical=garbled), "slow")


def test_missing_section_fails():
    text = timing_log().replace("electrical checks\n", "")
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_timing(text, "slow")


def test_missing_slack_fails():
    text = timing_log().replace("hold_slack_ns = 0.7503\n", "")
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_timing(text, "slow")
